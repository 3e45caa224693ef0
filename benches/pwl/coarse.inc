* generated file, do not edit: python3 benches/arrivals.py (seed 1)
* fine and coarse groups of 5 and 27 in turn at 30 ns, 9 groups, 180 ns pause for each of the 8 range changes
* 133 arrivals, first at 500.00 ns, last at 5660.00 ns
vtrig trig 0 pwl(
+ 0 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 529.95n 0 530.05n 1 530.45n 1 530.55n 0
+ 559.95n 0 560.05n 1 560.45n 1 560.55n 0
+ 589.95n 0 590.05n 1 590.45n 1 590.55n 0
+ 619.95n 0 620.05n 1 620.45n 1 620.55n 0
+ 799.95n 0 800.05n 1 800.45n 1 800.55n 0
+ 829.95n 0 830.05n 1 830.45n 1 830.55n 0
+ 859.95n 0 860.05n 1 860.45n 1 860.55n 0
+ 889.95n 0 890.05n 1 890.45n 1 890.55n 0
+ 919.95n 0 920.05n 1 920.45n 1 920.55n 0
+ 949.95n 0 950.05n 1 950.45n 1 950.55n 0
+ 979.95n 0 980.05n 1 980.45n 1 980.55n 0
+ 1009.95n 0 1010.05n 1 1010.45n 1 1010.55n 0
+ 1039.95n 0 1040.05n 1 1040.45n 1 1040.55n 0
+ 1069.95n 0 1070.05n 1 1070.45n 1 1070.55n 0
+ 1099.95n 0 1100.05n 1 1100.45n 1 1100.55n 0
+ 1129.95n 0 1130.05n 1 1130.45n 1 1130.55n 0
+ 1159.95n 0 1160.05n 1 1160.45n 1 1160.55n 0
+ 1189.95n 0 1190.05n 1 1190.45n 1 1190.55n 0
+ 1219.95n 0 1220.05n 1 1220.45n 1 1220.55n 0
+ 1249.95n 0 1250.05n 1 1250.45n 1 1250.55n 0
+ 1279.95n 0 1280.05n 1 1280.45n 1 1280.55n 0
+ 1309.95n 0 1310.05n 1 1310.45n 1 1310.55n 0
+ 1339.95n 0 1340.05n 1 1340.45n 1 1340.55n 0
+ 1369.95n 0 1370.05n 1 1370.45n 1 1370.55n 0
+ 1399.95n 0 1400.05n 1 1400.45n 1 1400.55n 0
+ 1429.95n 0 1430.05n 1 1430.45n 1 1430.55n 0
+ 1459.95n 0 1460.05n 1 1460.45n 1 1460.55n 0
+ 1489.95n 0 1490.05n 1 1490.45n 1 1490.55n 0
+ 1519.95n 0 1520.05n 1 1520.45n 1 1520.55n 0
+ 1549.95n 0 1550.05n 1 1550.45n 1 1550.55n 0
+ 1579.95n 0 1580.05n 1 1580.45n 1 1580.55n 0
+ 1759.95n 0 1760.05n 1 1760.45n 1 1760.55n 0
+ 1789.95n 0 1790.05n 1 1790.45n 1 1790.55n 0
+ 1819.95n 0 1820.05n 1 1820.45n 1 1820.55n 0
+ 1849.95n 0 1850.05n 1 1850.45n 1 1850.55n 0
+ 1879.95n 0 1880.05n 1 1880.45n 1 1880.55n 0
+ 2059.95n 0 2060.05n 1 2060.45n 1 2060.55n 0
+ 2089.95n 0 2090.05n 1 2090.45n 1 2090.55n 0
+ 2119.95n 0 2120.05n 1 2120.45n 1 2120.55n 0
+ 2149.95n 0 2150.05n 1 2150.45n 1 2150.55n 0
+ 2179.95n 0 2180.05n 1 2180.45n 1 2180.55n 0
+ 2209.95n 0 2210.05n 1 2210.45n 1 2210.55n 0
+ 2239.95n 0 2240.05n 1 2240.45n 1 2240.55n 0
+ 2269.95n 0 2270.05n 1 2270.45n 1 2270.55n 0
+ 2299.95n 0 2300.05n 1 2300.45n 1 2300.55n 0
+ 2329.95n 0 2330.05n 1 2330.45n 1 2330.55n 0
+ 2359.95n 0 2360.05n 1 2360.45n 1 2360.55n 0
+ 2389.95n 0 2390.05n 1 2390.45n 1 2390.55n 0
+ 2419.95n 0 2420.05n 1 2420.45n 1 2420.55n 0
+ 2449.95n 0 2450.05n 1 2450.45n 1 2450.55n 0
+ 2479.95n 0 2480.05n 1 2480.45n 1 2480.55n 0
+ 2509.95n 0 2510.05n 1 2510.45n 1 2510.55n 0
+ 2539.95n 0 2540.05n 1 2540.45n 1 2540.55n 0
+ 2569.95n 0 2570.05n 1 2570.45n 1 2570.55n 0
+ 2599.95n 0 2600.05n 1 2600.45n 1 2600.55n 0
+ 2629.95n 0 2630.05n 1 2630.45n 1 2630.55n 0
+ 2659.95n 0 2660.05n 1 2660.45n 1 2660.55n 0
+ 2689.95n 0 2690.05n 1 2690.45n 1 2690.55n 0
+ 2719.95n 0 2720.05n 1 2720.45n 1 2720.55n 0
+ 2749.95n 0 2750.05n 1 2750.45n 1 2750.55n 0
+ 2779.95n 0 2780.05n 1 2780.45n 1 2780.55n 0
+ 2809.95n 0 2810.05n 1 2810.45n 1 2810.55n 0
+ 2839.95n 0 2840.05n 1 2840.45n 1 2840.55n 0
+ 3019.95n 0 3020.05n 1 3020.45n 1 3020.55n 0
+ 3049.95n 0 3050.05n 1 3050.45n 1 3050.55n 0
+ 3079.95n 0 3080.05n 1 3080.45n 1 3080.55n 0
+ 3109.95n 0 3110.05n 1 3110.45n 1 3110.55n 0
+ 3139.95n 0 3140.05n 1 3140.45n 1 3140.55n 0
+ 3319.95n 0 3320.05n 1 3320.45n 1 3320.55n 0
+ 3349.95n 0 3350.05n 1 3350.45n 1 3350.55n 0
+ 3379.95n 0 3380.05n 1 3380.45n 1 3380.55n 0
+ 3409.95n 0 3410.05n 1 3410.45n 1 3410.55n 0
+ 3439.95n 0 3440.05n 1 3440.45n 1 3440.55n 0
+ 3469.95n 0 3470.05n 1 3470.45n 1 3470.55n 0
+ 3499.95n 0 3500.05n 1 3500.45n 1 3500.55n 0
+ 3529.95n 0 3530.05n 1 3530.45n 1 3530.55n 0
+ 3559.95n 0 3560.05n 1 3560.45n 1 3560.55n 0
+ 3589.95n 0 3590.05n 1 3590.45n 1 3590.55n 0
+ 3619.95n 0 3620.05n 1 3620.45n 1 3620.55n 0
+ 3649.95n 0 3650.05n 1 3650.45n 1 3650.55n 0
+ 3679.95n 0 3680.05n 1 3680.45n 1 3680.55n 0
+ 3709.95n 0 3710.05n 1 3710.45n 1 3710.55n 0
+ 3739.95n 0 3740.05n 1 3740.45n 1 3740.55n 0
+ 3769.95n 0 3770.05n 1 3770.45n 1 3770.55n 0
+ 3799.95n 0 3800.05n 1 3800.45n 1 3800.55n 0
+ 3829.95n 0 3830.05n 1 3830.45n 1 3830.55n 0
+ 3859.95n 0 3860.05n 1 3860.45n 1 3860.55n 0
+ 3889.95n 0 3890.05n 1 3890.45n 1 3890.55n 0
+ 3919.95n 0 3920.05n 1 3920.45n 1 3920.55n 0
+ 3949.95n 0 3950.05n 1 3950.45n 1 3950.55n 0
+ 3979.95n 0 3980.05n 1 3980.45n 1 3980.55n 0
+ 4009.95n 0 4010.05n 1 4010.45n 1 4010.55n 0
+ 4039.95n 0 4040.05n 1 4040.45n 1 4040.55n 0
+ 4069.95n 0 4070.05n 1 4070.45n 1 4070.55n 0
+ 4099.95n 0 4100.05n 1 4100.45n 1 4100.55n 0
+ 4279.95n 0 4280.05n 1 4280.45n 1 4280.55n 0
+ 4309.95n 0 4310.05n 1 4310.45n 1 4310.55n 0
+ 4339.95n 0 4340.05n 1 4340.45n 1 4340.55n 0
+ 4369.95n 0 4370.05n 1 4370.45n 1 4370.55n 0
+ 4399.95n 0 4400.05n 1 4400.45n 1 4400.55n 0
+ 4579.95n 0 4580.05n 1 4580.45n 1 4580.55n 0
+ 4609.95n 0 4610.05n 1 4610.45n 1 4610.55n 0
+ 4639.95n 0 4640.05n 1 4640.45n 1 4640.55n 0
+ 4669.95n 0 4670.05n 1 4670.45n 1 4670.55n 0
+ 4699.95n 0 4700.05n 1 4700.45n 1 4700.55n 0
+ 4729.95n 0 4730.05n 1 4730.45n 1 4730.55n 0
+ 4759.95n 0 4760.05n 1 4760.45n 1 4760.55n 0
+ 4789.95n 0 4790.05n 1 4790.45n 1 4790.55n 0
+ 4819.95n 0 4820.05n 1 4820.45n 1 4820.55n 0
+ 4849.95n 0 4850.05n 1 4850.45n 1 4850.55n 0
+ 4879.95n 0 4880.05n 1 4880.45n 1 4880.55n 0
+ 4909.95n 0 4910.05n 1 4910.45n 1 4910.55n 0
+ 4939.95n 0 4940.05n 1 4940.45n 1 4940.55n 0
+ 4969.95n 0 4970.05n 1 4970.45n 1 4970.55n 0
+ 4999.95n 0 5000.05n 1 5000.45n 1 5000.55n 0
+ 5029.95n 0 5030.05n 1 5030.45n 1 5030.55n 0
+ 5059.95n 0 5060.05n 1 5060.45n 1 5060.55n 0
+ 5089.95n 0 5090.05n 1 5090.45n 1 5090.55n 0
+ 5119.95n 0 5120.05n 1 5120.45n 1 5120.55n 0
+ 5149.95n 0 5150.05n 1 5150.45n 1 5150.55n 0
+ 5179.95n 0 5180.05n 1 5180.45n 1 5180.55n 0
+ 5209.95n 0 5210.05n 1 5210.45n 1 5210.55n 0
+ 5239.95n 0 5240.05n 1 5240.45n 1 5240.55n 0
+ 5269.95n 0 5270.05n 1 5270.45n 1 5270.55n 0
+ 5299.95n 0 5300.05n 1 5300.45n 1 5300.55n 0
+ 5329.95n 0 5330.05n 1 5330.45n 1 5330.55n 0
+ 5359.95n 0 5360.05n 1 5360.45n 1 5360.55n 0
+ 5539.95n 0 5540.05n 1 5540.45n 1 5540.55n 0
+ 5569.95n 0 5570.05n 1 5570.45n 1 5570.55n 0
+ 5599.95n 0 5600.05n 1 5600.45n 1 5600.55n 0
+ 5629.95n 0 5630.05n 1 5630.45n 1 5630.55n 0
+ 5659.95n 0 5660.05n 1 5660.45n 1 5660.55n 0
+ )
vrangewave rangewave 0 pwl(
+ 0 0
+ 680.00n 0 681.00n 1
+ 1640.00n 1 1641.00n 0
+ 1940.00n 0 1941.00n 1
+ 2900.00n 1 2901.00n 0
+ 3200.00n 0 3201.00n 1
+ 4160.00n 1 4161.00n 0
+ 4460.00n 0 4461.00n 1
+ 5420.00n 1 5421.00n 0
+ )
