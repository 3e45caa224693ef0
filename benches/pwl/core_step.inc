* generated file, do not edit: python3 benches/arrivals.py (seed 1)
* spacing 50 ns, with the shaper's drive nodes
* 16 arrivals, first at 500.00 ns, last at 1250.00 ns
vtrig trig 0 pwl(
+ 0 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 549.95n 0 550.05n 1 550.45n 1 550.55n 0
+ 599.95n 0 600.05n 1 600.45n 1 600.55n 0
+ 649.95n 0 650.05n 1 650.45n 1 650.55n 0
+ 699.95n 0 700.05n 1 700.45n 1 700.55n 0
+ 749.95n 0 750.05n 1 750.45n 1 750.55n 0
+ 799.95n 0 800.05n 1 800.45n 1 800.55n 0
+ 849.95n 0 850.05n 1 850.45n 1 850.55n 0
+ 899.95n 0 900.05n 1 900.45n 1 900.55n 0
+ 949.95n 0 950.05n 1 950.45n 1 950.55n 0
+ 999.95n 0 1000.05n 1 1000.45n 1 1000.55n 0
+ 1049.95n 0 1050.05n 1 1050.45n 1 1050.55n 0
+ 1099.95n 0 1100.05n 1 1100.45n 1 1100.55n 0
+ 1149.95n 0 1150.05n 1 1150.45n 1 1150.55n 0
+ 1199.95n 0 1200.05n 1 1200.45n 1 1200.55n 0
+ 1249.95n 0 1250.05n 1 1250.45n 1 1250.55n 0
+ )
vdrive_run_n run_n 0 pwl(
+ 0 {vdd}
+ {500.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {500.00n + run_n_down + 0.625*run_n_down_edge} 0 {500.00n + run_n_up - 0.625*run_n_up_edge} 0 {500.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {550.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {550.00n + run_n_down + 0.625*run_n_down_edge} 0 {550.00n + run_n_up - 0.625*run_n_up_edge} 0 {550.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {600.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {600.00n + run_n_down + 0.625*run_n_down_edge} 0 {600.00n + run_n_up - 0.625*run_n_up_edge} 0 {600.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {650.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {650.00n + run_n_down + 0.625*run_n_down_edge} 0 {650.00n + run_n_up - 0.625*run_n_up_edge} 0 {650.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {700.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {700.00n + run_n_down + 0.625*run_n_down_edge} 0 {700.00n + run_n_up - 0.625*run_n_up_edge} 0 {700.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {750.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {750.00n + run_n_down + 0.625*run_n_down_edge} 0 {750.00n + run_n_up - 0.625*run_n_up_edge} 0 {750.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {800.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {800.00n + run_n_down + 0.625*run_n_down_edge} 0 {800.00n + run_n_up - 0.625*run_n_up_edge} 0 {800.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {850.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {850.00n + run_n_down + 0.625*run_n_down_edge} 0 {850.00n + run_n_up - 0.625*run_n_up_edge} 0 {850.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {900.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {900.00n + run_n_down + 0.625*run_n_down_edge} 0 {900.00n + run_n_up - 0.625*run_n_up_edge} 0 {900.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {950.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {950.00n + run_n_down + 0.625*run_n_down_edge} 0 {950.00n + run_n_up - 0.625*run_n_up_edge} 0 {950.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {1000.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {1000.00n + run_n_down + 0.625*run_n_down_edge} 0 {1000.00n + run_n_up - 0.625*run_n_up_edge} 0 {1000.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {1050.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {1050.00n + run_n_down + 0.625*run_n_down_edge} 0 {1050.00n + run_n_up - 0.625*run_n_up_edge} 0 {1050.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {1100.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {1100.00n + run_n_down + 0.625*run_n_down_edge} 0 {1100.00n + run_n_up - 0.625*run_n_up_edge} 0 {1100.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {1150.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {1150.00n + run_n_down + 0.625*run_n_down_edge} 0 {1150.00n + run_n_up - 0.625*run_n_up_edge} 0 {1150.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {1200.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {1200.00n + run_n_down + 0.625*run_n_down_edge} 0 {1200.00n + run_n_up - 0.625*run_n_up_edge} 0 {1200.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ {1250.00n + run_n_down - 0.625*run_n_down_edge} {vdd} {1250.00n + run_n_down + 0.625*run_n_down_edge} 0 {1250.00n + run_n_up - 0.625*run_n_up_edge} 0 {1250.00n + run_n_up + 0.625*run_n_up_edge} {vdd}
+ )
vdrive_run run 0 pwl(
+ 0 0
+ {500.00n + run_up - 0.625*run_up_edge} 0 {500.00n + run_up + 0.625*run_up_edge} {vdd} {500.00n + run_down - 0.625*run_down_edge} {vdd} {500.00n + run_down + 0.625*run_down_edge} 0
+ {550.00n + run_up - 0.625*run_up_edge} 0 {550.00n + run_up + 0.625*run_up_edge} {vdd} {550.00n + run_down - 0.625*run_down_edge} {vdd} {550.00n + run_down + 0.625*run_down_edge} 0
+ {600.00n + run_up - 0.625*run_up_edge} 0 {600.00n + run_up + 0.625*run_up_edge} {vdd} {600.00n + run_down - 0.625*run_down_edge} {vdd} {600.00n + run_down + 0.625*run_down_edge} 0
+ {650.00n + run_up - 0.625*run_up_edge} 0 {650.00n + run_up + 0.625*run_up_edge} {vdd} {650.00n + run_down - 0.625*run_down_edge} {vdd} {650.00n + run_down + 0.625*run_down_edge} 0
+ {700.00n + run_up - 0.625*run_up_edge} 0 {700.00n + run_up + 0.625*run_up_edge} {vdd} {700.00n + run_down - 0.625*run_down_edge} {vdd} {700.00n + run_down + 0.625*run_down_edge} 0
+ {750.00n + run_up - 0.625*run_up_edge} 0 {750.00n + run_up + 0.625*run_up_edge} {vdd} {750.00n + run_down - 0.625*run_down_edge} {vdd} {750.00n + run_down + 0.625*run_down_edge} 0
+ {800.00n + run_up - 0.625*run_up_edge} 0 {800.00n + run_up + 0.625*run_up_edge} {vdd} {800.00n + run_down - 0.625*run_down_edge} {vdd} {800.00n + run_down + 0.625*run_down_edge} 0
+ {850.00n + run_up - 0.625*run_up_edge} 0 {850.00n + run_up + 0.625*run_up_edge} {vdd} {850.00n + run_down - 0.625*run_down_edge} {vdd} {850.00n + run_down + 0.625*run_down_edge} 0
+ {900.00n + run_up - 0.625*run_up_edge} 0 {900.00n + run_up + 0.625*run_up_edge} {vdd} {900.00n + run_down - 0.625*run_down_edge} {vdd} {900.00n + run_down + 0.625*run_down_edge} 0
+ {950.00n + run_up - 0.625*run_up_edge} 0 {950.00n + run_up + 0.625*run_up_edge} {vdd} {950.00n + run_down - 0.625*run_down_edge} {vdd} {950.00n + run_down + 0.625*run_down_edge} 0
+ {1000.00n + run_up - 0.625*run_up_edge} 0 {1000.00n + run_up + 0.625*run_up_edge} {vdd} {1000.00n + run_down - 0.625*run_down_edge} {vdd} {1000.00n + run_down + 0.625*run_down_edge} 0
+ {1050.00n + run_up - 0.625*run_up_edge} 0 {1050.00n + run_up + 0.625*run_up_edge} {vdd} {1050.00n + run_down - 0.625*run_down_edge} {vdd} {1050.00n + run_down + 0.625*run_down_edge} 0
+ {1100.00n + run_up - 0.625*run_up_edge} 0 {1100.00n + run_up + 0.625*run_up_edge} {vdd} {1100.00n + run_down - 0.625*run_down_edge} {vdd} {1100.00n + run_down + 0.625*run_down_edge} 0
+ {1150.00n + run_up - 0.625*run_up_edge} 0 {1150.00n + run_up + 0.625*run_up_edge} {vdd} {1150.00n + run_down - 0.625*run_down_edge} {vdd} {1150.00n + run_down + 0.625*run_down_edge} 0
+ {1200.00n + run_up - 0.625*run_up_edge} 0 {1200.00n + run_up + 0.625*run_up_edge} {vdd} {1200.00n + run_down - 0.625*run_down_edge} {vdd} {1200.00n + run_down + 0.625*run_down_edge} 0
+ {1250.00n + run_up - 0.625*run_up_edge} 0 {1250.00n + run_up + 0.625*run_up_edge} {vdd} {1250.00n + run_down - 0.625*run_down_edge} {vdd} {1250.00n + run_down + 0.625*run_down_edge} 0
+ )
vdrive_hold_d hold_d 0 pwl(
+ 0 {vdd}
+ {500.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {500.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {500.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {500.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {550.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {550.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {550.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {550.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {600.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {600.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {600.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {600.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {650.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {650.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {650.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {650.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {700.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {700.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {700.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {700.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {750.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {750.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {750.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {750.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {800.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {800.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {800.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {800.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {850.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {850.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {850.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {850.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {900.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {900.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {900.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {900.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {950.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {950.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {950.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {950.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {1000.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {1000.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {1000.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {1000.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {1050.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {1050.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {1050.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {1050.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {1100.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {1100.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {1100.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {1100.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {1150.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {1150.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {1150.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {1150.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {1200.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {1200.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {1200.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {1200.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ {1250.00n + hold_d_down - 0.625*hold_d_down_edge} {vdd} {1250.00n + hold_d_down + 0.625*hold_d_down_edge} 0 {1250.00n + hold_d_up - 0.625*hold_d_up_edge} 0 {1250.00n + hold_d_up + 0.625*hold_d_up_edge} {vdd}
+ )
vdrive_xfer_d xfer_d 0 pwl(
+ 0 0
+ {500.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {500.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {500.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {500.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {550.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {550.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {550.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {550.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {600.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {600.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {600.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {600.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {650.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {650.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {650.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {650.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {700.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {700.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {700.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {700.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {750.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {750.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {750.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {750.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {800.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {800.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {800.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {800.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {850.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {850.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {850.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {850.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {900.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {900.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {900.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {900.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {950.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {950.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {950.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {950.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {1000.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {1000.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {1000.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {1000.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {1050.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {1050.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {1050.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {1050.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {1100.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {1100.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {1100.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {1100.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {1150.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {1150.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {1150.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {1150.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {1200.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {1200.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {1200.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {1200.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ {1250.00n + xfer_d_up - 0.625*xfer_d_up_edge} 0 {1250.00n + xfer_d_up + 0.625*xfer_d_up_edge} {vdd} {1250.00n + xfer_d_down - 0.625*xfer_d_down_edge} {vdd} {1250.00n + xfer_d_down + 0.625*xfer_d_down_edge} 0
+ )
