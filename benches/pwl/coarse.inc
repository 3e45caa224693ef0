* generated file, do not edit: python3 benches/arrivals.py (seed 1)
* fine and coarse groups of 5 and 27 in turn at 45 ns, 9 groups, 170 ns pause for each of the 8 range changes
* 133 arrivals, first at 500.00 ns, last at 7440.00 ns
vtrig trig 0 pwl(
+ 0 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 544.95n 0 545.05n 1 545.45n 1 545.55n 0
+ 589.95n 0 590.05n 1 590.45n 1 590.55n 0
+ 634.95n 0 635.05n 1 635.45n 1 635.55n 0
+ 679.95n 0 680.05n 1 680.45n 1 680.55n 0
+ 849.95n 0 850.05n 1 850.45n 1 850.55n 0
+ 894.95n 0 895.05n 1 895.45n 1 895.55n 0
+ 939.95n 0 940.05n 1 940.45n 1 940.55n 0
+ 984.95n 0 985.05n 1 985.45n 1 985.55n 0
+ 1029.95n 0 1030.05n 1 1030.45n 1 1030.55n 0
+ 1074.95n 0 1075.05n 1 1075.45n 1 1075.55n 0
+ 1119.95n 0 1120.05n 1 1120.45n 1 1120.55n 0
+ 1164.95n 0 1165.05n 1 1165.45n 1 1165.55n 0
+ 1209.95n 0 1210.05n 1 1210.45n 1 1210.55n 0
+ 1254.95n 0 1255.05n 1 1255.45n 1 1255.55n 0
+ 1299.95n 0 1300.05n 1 1300.45n 1 1300.55n 0
+ 1344.95n 0 1345.05n 1 1345.45n 1 1345.55n 0
+ 1389.95n 0 1390.05n 1 1390.45n 1 1390.55n 0
+ 1434.95n 0 1435.05n 1 1435.45n 1 1435.55n 0
+ 1479.95n 0 1480.05n 1 1480.45n 1 1480.55n 0
+ 1524.95n 0 1525.05n 1 1525.45n 1 1525.55n 0
+ 1569.95n 0 1570.05n 1 1570.45n 1 1570.55n 0
+ 1614.95n 0 1615.05n 1 1615.45n 1 1615.55n 0
+ 1659.95n 0 1660.05n 1 1660.45n 1 1660.55n 0
+ 1704.95n 0 1705.05n 1 1705.45n 1 1705.55n 0
+ 1749.95n 0 1750.05n 1 1750.45n 1 1750.55n 0
+ 1794.95n 0 1795.05n 1 1795.45n 1 1795.55n 0
+ 1839.95n 0 1840.05n 1 1840.45n 1 1840.55n 0
+ 1884.95n 0 1885.05n 1 1885.45n 1 1885.55n 0
+ 1929.95n 0 1930.05n 1 1930.45n 1 1930.55n 0
+ 1974.95n 0 1975.05n 1 1975.45n 1 1975.55n 0
+ 2019.95n 0 2020.05n 1 2020.45n 1 2020.55n 0
+ 2189.95n 0 2190.05n 1 2190.45n 1 2190.55n 0
+ 2234.95n 0 2235.05n 1 2235.45n 1 2235.55n 0
+ 2279.95n 0 2280.05n 1 2280.45n 1 2280.55n 0
+ 2324.95n 0 2325.05n 1 2325.45n 1 2325.55n 0
+ 2369.95n 0 2370.05n 1 2370.45n 1 2370.55n 0
+ 2539.95n 0 2540.05n 1 2540.45n 1 2540.55n 0
+ 2584.95n 0 2585.05n 1 2585.45n 1 2585.55n 0
+ 2629.95n 0 2630.05n 1 2630.45n 1 2630.55n 0
+ 2674.95n 0 2675.05n 1 2675.45n 1 2675.55n 0
+ 2719.95n 0 2720.05n 1 2720.45n 1 2720.55n 0
+ 2764.95n 0 2765.05n 1 2765.45n 1 2765.55n 0
+ 2809.95n 0 2810.05n 1 2810.45n 1 2810.55n 0
+ 2854.95n 0 2855.05n 1 2855.45n 1 2855.55n 0
+ 2899.95n 0 2900.05n 1 2900.45n 1 2900.55n 0
+ 2944.95n 0 2945.05n 1 2945.45n 1 2945.55n 0
+ 2989.95n 0 2990.05n 1 2990.45n 1 2990.55n 0
+ 3034.95n 0 3035.05n 1 3035.45n 1 3035.55n 0
+ 3079.95n 0 3080.05n 1 3080.45n 1 3080.55n 0
+ 3124.95n 0 3125.05n 1 3125.45n 1 3125.55n 0
+ 3169.95n 0 3170.05n 1 3170.45n 1 3170.55n 0
+ 3214.95n 0 3215.05n 1 3215.45n 1 3215.55n 0
+ 3259.95n 0 3260.05n 1 3260.45n 1 3260.55n 0
+ 3304.95n 0 3305.05n 1 3305.45n 1 3305.55n 0
+ 3349.95n 0 3350.05n 1 3350.45n 1 3350.55n 0
+ 3394.95n 0 3395.05n 1 3395.45n 1 3395.55n 0
+ 3439.95n 0 3440.05n 1 3440.45n 1 3440.55n 0
+ 3484.95n 0 3485.05n 1 3485.45n 1 3485.55n 0
+ 3529.95n 0 3530.05n 1 3530.45n 1 3530.55n 0
+ 3574.95n 0 3575.05n 1 3575.45n 1 3575.55n 0
+ 3619.95n 0 3620.05n 1 3620.45n 1 3620.55n 0
+ 3664.95n 0 3665.05n 1 3665.45n 1 3665.55n 0
+ 3709.95n 0 3710.05n 1 3710.45n 1 3710.55n 0
+ 3879.95n 0 3880.05n 1 3880.45n 1 3880.55n 0
+ 3924.95n 0 3925.05n 1 3925.45n 1 3925.55n 0
+ 3969.95n 0 3970.05n 1 3970.45n 1 3970.55n 0
+ 4014.95n 0 4015.05n 1 4015.45n 1 4015.55n 0
+ 4059.95n 0 4060.05n 1 4060.45n 1 4060.55n 0
+ 4229.95n 0 4230.05n 1 4230.45n 1 4230.55n 0
+ 4274.95n 0 4275.05n 1 4275.45n 1 4275.55n 0
+ 4319.95n 0 4320.05n 1 4320.45n 1 4320.55n 0
+ 4364.95n 0 4365.05n 1 4365.45n 1 4365.55n 0
+ 4409.95n 0 4410.05n 1 4410.45n 1 4410.55n 0
+ 4454.95n 0 4455.05n 1 4455.45n 1 4455.55n 0
+ 4499.95n 0 4500.05n 1 4500.45n 1 4500.55n 0
+ 4544.95n 0 4545.05n 1 4545.45n 1 4545.55n 0
+ 4589.95n 0 4590.05n 1 4590.45n 1 4590.55n 0
+ 4634.95n 0 4635.05n 1 4635.45n 1 4635.55n 0
+ 4679.95n 0 4680.05n 1 4680.45n 1 4680.55n 0
+ 4724.95n 0 4725.05n 1 4725.45n 1 4725.55n 0
+ 4769.95n 0 4770.05n 1 4770.45n 1 4770.55n 0
+ 4814.95n 0 4815.05n 1 4815.45n 1 4815.55n 0
+ 4859.95n 0 4860.05n 1 4860.45n 1 4860.55n 0
+ 4904.95n 0 4905.05n 1 4905.45n 1 4905.55n 0
+ 4949.95n 0 4950.05n 1 4950.45n 1 4950.55n 0
+ 4994.95n 0 4995.05n 1 4995.45n 1 4995.55n 0
+ 5039.95n 0 5040.05n 1 5040.45n 1 5040.55n 0
+ 5084.95n 0 5085.05n 1 5085.45n 1 5085.55n 0
+ 5129.95n 0 5130.05n 1 5130.45n 1 5130.55n 0
+ 5174.95n 0 5175.05n 1 5175.45n 1 5175.55n 0
+ 5219.95n 0 5220.05n 1 5220.45n 1 5220.55n 0
+ 5264.95n 0 5265.05n 1 5265.45n 1 5265.55n 0
+ 5309.95n 0 5310.05n 1 5310.45n 1 5310.55n 0
+ 5354.95n 0 5355.05n 1 5355.45n 1 5355.55n 0
+ 5399.95n 0 5400.05n 1 5400.45n 1 5400.55n 0
+ 5569.95n 0 5570.05n 1 5570.45n 1 5570.55n 0
+ 5614.95n 0 5615.05n 1 5615.45n 1 5615.55n 0
+ 5659.95n 0 5660.05n 1 5660.45n 1 5660.55n 0
+ 5704.95n 0 5705.05n 1 5705.45n 1 5705.55n 0
+ 5749.95n 0 5750.05n 1 5750.45n 1 5750.55n 0
+ 5919.95n 0 5920.05n 1 5920.45n 1 5920.55n 0
+ 5964.95n 0 5965.05n 1 5965.45n 1 5965.55n 0
+ 6009.95n 0 6010.05n 1 6010.45n 1 6010.55n 0
+ 6054.95n 0 6055.05n 1 6055.45n 1 6055.55n 0
+ 6099.95n 0 6100.05n 1 6100.45n 1 6100.55n 0
+ 6144.95n 0 6145.05n 1 6145.45n 1 6145.55n 0
+ 6189.95n 0 6190.05n 1 6190.45n 1 6190.55n 0
+ 6234.95n 0 6235.05n 1 6235.45n 1 6235.55n 0
+ 6279.95n 0 6280.05n 1 6280.45n 1 6280.55n 0
+ 6324.95n 0 6325.05n 1 6325.45n 1 6325.55n 0
+ 6369.95n 0 6370.05n 1 6370.45n 1 6370.55n 0
+ 6414.95n 0 6415.05n 1 6415.45n 1 6415.55n 0
+ 6459.95n 0 6460.05n 1 6460.45n 1 6460.55n 0
+ 6504.95n 0 6505.05n 1 6505.45n 1 6505.55n 0
+ 6549.95n 0 6550.05n 1 6550.45n 1 6550.55n 0
+ 6594.95n 0 6595.05n 1 6595.45n 1 6595.55n 0
+ 6639.95n 0 6640.05n 1 6640.45n 1 6640.55n 0
+ 6684.95n 0 6685.05n 1 6685.45n 1 6685.55n 0
+ 6729.95n 0 6730.05n 1 6730.45n 1 6730.55n 0
+ 6774.95n 0 6775.05n 1 6775.45n 1 6775.55n 0
+ 6819.95n 0 6820.05n 1 6820.45n 1 6820.55n 0
+ 6864.95n 0 6865.05n 1 6865.45n 1 6865.55n 0
+ 6909.95n 0 6910.05n 1 6910.45n 1 6910.55n 0
+ 6954.95n 0 6955.05n 1 6955.45n 1 6955.55n 0
+ 6999.95n 0 7000.05n 1 7000.45n 1 7000.55n 0
+ 7044.95n 0 7045.05n 1 7045.45n 1 7045.55n 0
+ 7089.95n 0 7090.05n 1 7090.45n 1 7090.55n 0
+ 7259.95n 0 7260.05n 1 7260.45n 1 7260.55n 0
+ 7304.95n 0 7305.05n 1 7305.45n 1 7305.55n 0
+ 7349.95n 0 7350.05n 1 7350.45n 1 7350.55n 0
+ 7394.95n 0 7395.05n 1 7395.45n 1 7395.55n 0
+ 7439.95n 0 7440.05n 1 7440.45n 1 7440.55n 0
+ )
vrangewave rangewave 0 pwl(
+ 0 0
+ 730.00n 0 731.00n 1
+ 2070.00n 1 2071.00n 0
+ 2420.00n 0 2421.00n 1
+ 3760.00n 1 3761.00n 0
+ 4110.00n 0 4111.00n 1
+ 5450.00n 1 5451.00n 0
+ 5800.00n 0 5801.00n 1
+ 7140.00n 1 7141.00n 0
+ )
