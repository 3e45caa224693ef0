* generated file, do not edit: python3 benches/arrivals.py (seed 1)
* fine and coarse groups of 5 and 27 in turn at 55 ns, 9 groups, 180 ns pause for each of the 8 range changes
* 133 arrivals, first at 500.00 ns, last at 8760.00 ns
vtrig trig 0 pwl(
+ 0 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 554.95n 0 555.05n 1 555.45n 1 555.55n 0
+ 609.95n 0 610.05n 1 610.45n 1 610.55n 0
+ 664.95n 0 665.05n 1 665.45n 1 665.55n 0
+ 719.95n 0 720.05n 1 720.45n 1 720.55n 0
+ 899.95n 0 900.05n 1 900.45n 1 900.55n 0
+ 954.95n 0 955.05n 1 955.45n 1 955.55n 0
+ 1009.95n 0 1010.05n 1 1010.45n 1 1010.55n 0
+ 1064.95n 0 1065.05n 1 1065.45n 1 1065.55n 0
+ 1119.95n 0 1120.05n 1 1120.45n 1 1120.55n 0
+ 1174.95n 0 1175.05n 1 1175.45n 1 1175.55n 0
+ 1229.95n 0 1230.05n 1 1230.45n 1 1230.55n 0
+ 1284.95n 0 1285.05n 1 1285.45n 1 1285.55n 0
+ 1339.95n 0 1340.05n 1 1340.45n 1 1340.55n 0
+ 1394.95n 0 1395.05n 1 1395.45n 1 1395.55n 0
+ 1449.95n 0 1450.05n 1 1450.45n 1 1450.55n 0
+ 1504.95n 0 1505.05n 1 1505.45n 1 1505.55n 0
+ 1559.95n 0 1560.05n 1 1560.45n 1 1560.55n 0
+ 1614.95n 0 1615.05n 1 1615.45n 1 1615.55n 0
+ 1669.95n 0 1670.05n 1 1670.45n 1 1670.55n 0
+ 1724.95n 0 1725.05n 1 1725.45n 1 1725.55n 0
+ 1779.95n 0 1780.05n 1 1780.45n 1 1780.55n 0
+ 1834.95n 0 1835.05n 1 1835.45n 1 1835.55n 0
+ 1889.95n 0 1890.05n 1 1890.45n 1 1890.55n 0
+ 1944.95n 0 1945.05n 1 1945.45n 1 1945.55n 0
+ 1999.95n 0 2000.05n 1 2000.45n 1 2000.55n 0
+ 2054.95n 0 2055.05n 1 2055.45n 1 2055.55n 0
+ 2109.95n 0 2110.05n 1 2110.45n 1 2110.55n 0
+ 2164.95n 0 2165.05n 1 2165.45n 1 2165.55n 0
+ 2219.95n 0 2220.05n 1 2220.45n 1 2220.55n 0
+ 2274.95n 0 2275.05n 1 2275.45n 1 2275.55n 0
+ 2329.95n 0 2330.05n 1 2330.45n 1 2330.55n 0
+ 2509.95n 0 2510.05n 1 2510.45n 1 2510.55n 0
+ 2564.95n 0 2565.05n 1 2565.45n 1 2565.55n 0
+ 2619.95n 0 2620.05n 1 2620.45n 1 2620.55n 0
+ 2674.95n 0 2675.05n 1 2675.45n 1 2675.55n 0
+ 2729.95n 0 2730.05n 1 2730.45n 1 2730.55n 0
+ 2909.95n 0 2910.05n 1 2910.45n 1 2910.55n 0
+ 2964.95n 0 2965.05n 1 2965.45n 1 2965.55n 0
+ 3019.95n 0 3020.05n 1 3020.45n 1 3020.55n 0
+ 3074.95n 0 3075.05n 1 3075.45n 1 3075.55n 0
+ 3129.95n 0 3130.05n 1 3130.45n 1 3130.55n 0
+ 3184.95n 0 3185.05n 1 3185.45n 1 3185.55n 0
+ 3239.95n 0 3240.05n 1 3240.45n 1 3240.55n 0
+ 3294.95n 0 3295.05n 1 3295.45n 1 3295.55n 0
+ 3349.95n 0 3350.05n 1 3350.45n 1 3350.55n 0
+ 3404.95n 0 3405.05n 1 3405.45n 1 3405.55n 0
+ 3459.95n 0 3460.05n 1 3460.45n 1 3460.55n 0
+ 3514.95n 0 3515.05n 1 3515.45n 1 3515.55n 0
+ 3569.95n 0 3570.05n 1 3570.45n 1 3570.55n 0
+ 3624.95n 0 3625.05n 1 3625.45n 1 3625.55n 0
+ 3679.95n 0 3680.05n 1 3680.45n 1 3680.55n 0
+ 3734.95n 0 3735.05n 1 3735.45n 1 3735.55n 0
+ 3789.95n 0 3790.05n 1 3790.45n 1 3790.55n 0
+ 3844.95n 0 3845.05n 1 3845.45n 1 3845.55n 0
+ 3899.95n 0 3900.05n 1 3900.45n 1 3900.55n 0
+ 3954.95n 0 3955.05n 1 3955.45n 1 3955.55n 0
+ 4009.95n 0 4010.05n 1 4010.45n 1 4010.55n 0
+ 4064.95n 0 4065.05n 1 4065.45n 1 4065.55n 0
+ 4119.95n 0 4120.05n 1 4120.45n 1 4120.55n 0
+ 4174.95n 0 4175.05n 1 4175.45n 1 4175.55n 0
+ 4229.95n 0 4230.05n 1 4230.45n 1 4230.55n 0
+ 4284.95n 0 4285.05n 1 4285.45n 1 4285.55n 0
+ 4339.95n 0 4340.05n 1 4340.45n 1 4340.55n 0
+ 4519.95n 0 4520.05n 1 4520.45n 1 4520.55n 0
+ 4574.95n 0 4575.05n 1 4575.45n 1 4575.55n 0
+ 4629.95n 0 4630.05n 1 4630.45n 1 4630.55n 0
+ 4684.95n 0 4685.05n 1 4685.45n 1 4685.55n 0
+ 4739.95n 0 4740.05n 1 4740.45n 1 4740.55n 0
+ 4919.95n 0 4920.05n 1 4920.45n 1 4920.55n 0
+ 4974.95n 0 4975.05n 1 4975.45n 1 4975.55n 0
+ 5029.95n 0 5030.05n 1 5030.45n 1 5030.55n 0
+ 5084.95n 0 5085.05n 1 5085.45n 1 5085.55n 0
+ 5139.95n 0 5140.05n 1 5140.45n 1 5140.55n 0
+ 5194.95n 0 5195.05n 1 5195.45n 1 5195.55n 0
+ 5249.95n 0 5250.05n 1 5250.45n 1 5250.55n 0
+ 5304.95n 0 5305.05n 1 5305.45n 1 5305.55n 0
+ 5359.95n 0 5360.05n 1 5360.45n 1 5360.55n 0
+ 5414.95n 0 5415.05n 1 5415.45n 1 5415.55n 0
+ 5469.95n 0 5470.05n 1 5470.45n 1 5470.55n 0
+ 5524.95n 0 5525.05n 1 5525.45n 1 5525.55n 0
+ 5579.95n 0 5580.05n 1 5580.45n 1 5580.55n 0
+ 5634.95n 0 5635.05n 1 5635.45n 1 5635.55n 0
+ 5689.95n 0 5690.05n 1 5690.45n 1 5690.55n 0
+ 5744.95n 0 5745.05n 1 5745.45n 1 5745.55n 0
+ 5799.95n 0 5800.05n 1 5800.45n 1 5800.55n 0
+ 5854.95n 0 5855.05n 1 5855.45n 1 5855.55n 0
+ 5909.95n 0 5910.05n 1 5910.45n 1 5910.55n 0
+ 5964.95n 0 5965.05n 1 5965.45n 1 5965.55n 0
+ 6019.95n 0 6020.05n 1 6020.45n 1 6020.55n 0
+ 6074.95n 0 6075.05n 1 6075.45n 1 6075.55n 0
+ 6129.95n 0 6130.05n 1 6130.45n 1 6130.55n 0
+ 6184.95n 0 6185.05n 1 6185.45n 1 6185.55n 0
+ 6239.95n 0 6240.05n 1 6240.45n 1 6240.55n 0
+ 6294.95n 0 6295.05n 1 6295.45n 1 6295.55n 0
+ 6349.95n 0 6350.05n 1 6350.45n 1 6350.55n 0
+ 6529.95n 0 6530.05n 1 6530.45n 1 6530.55n 0
+ 6584.95n 0 6585.05n 1 6585.45n 1 6585.55n 0
+ 6639.95n 0 6640.05n 1 6640.45n 1 6640.55n 0
+ 6694.95n 0 6695.05n 1 6695.45n 1 6695.55n 0
+ 6749.95n 0 6750.05n 1 6750.45n 1 6750.55n 0
+ 6929.95n 0 6930.05n 1 6930.45n 1 6930.55n 0
+ 6984.95n 0 6985.05n 1 6985.45n 1 6985.55n 0
+ 7039.95n 0 7040.05n 1 7040.45n 1 7040.55n 0
+ 7094.95n 0 7095.05n 1 7095.45n 1 7095.55n 0
+ 7149.95n 0 7150.05n 1 7150.45n 1 7150.55n 0
+ 7204.95n 0 7205.05n 1 7205.45n 1 7205.55n 0
+ 7259.95n 0 7260.05n 1 7260.45n 1 7260.55n 0
+ 7314.95n 0 7315.05n 1 7315.45n 1 7315.55n 0
+ 7369.95n 0 7370.05n 1 7370.45n 1 7370.55n 0
+ 7424.95n 0 7425.05n 1 7425.45n 1 7425.55n 0
+ 7479.95n 0 7480.05n 1 7480.45n 1 7480.55n 0
+ 7534.95n 0 7535.05n 1 7535.45n 1 7535.55n 0
+ 7589.95n 0 7590.05n 1 7590.45n 1 7590.55n 0
+ 7644.95n 0 7645.05n 1 7645.45n 1 7645.55n 0
+ 7699.95n 0 7700.05n 1 7700.45n 1 7700.55n 0
+ 7754.95n 0 7755.05n 1 7755.45n 1 7755.55n 0
+ 7809.95n 0 7810.05n 1 7810.45n 1 7810.55n 0
+ 7864.95n 0 7865.05n 1 7865.45n 1 7865.55n 0
+ 7919.95n 0 7920.05n 1 7920.45n 1 7920.55n 0
+ 7974.95n 0 7975.05n 1 7975.45n 1 7975.55n 0
+ 8029.95n 0 8030.05n 1 8030.45n 1 8030.55n 0
+ 8084.95n 0 8085.05n 1 8085.45n 1 8085.55n 0
+ 8139.95n 0 8140.05n 1 8140.45n 1 8140.55n 0
+ 8194.95n 0 8195.05n 1 8195.45n 1 8195.55n 0
+ 8249.95n 0 8250.05n 1 8250.45n 1 8250.55n 0
+ 8304.95n 0 8305.05n 1 8305.45n 1 8305.55n 0
+ 8359.95n 0 8360.05n 1 8360.45n 1 8360.55n 0
+ 8539.95n 0 8540.05n 1 8540.45n 1 8540.55n 0
+ 8594.95n 0 8595.05n 1 8595.45n 1 8595.55n 0
+ 8649.95n 0 8650.05n 1 8650.45n 1 8650.55n 0
+ 8704.95n 0 8705.05n 1 8705.45n 1 8705.55n 0
+ 8759.95n 0 8760.05n 1 8760.45n 1 8760.55n 0
+ )
vrangewave rangewave 0 pwl(
+ 0 0
+ 780.00n 0 781.00n 1
+ 2390.00n 1 2391.00n 0
+ 2790.00n 0 2791.00n 1
+ 4400.00n 1 4401.00n 0
+ 4800.00n 0 4801.00n 1
+ 6410.00n 1 6411.00n 0
+ 6810.00n 0 6811.00n 1
+ 8420.00n 1 8421.00n 0
+ )
