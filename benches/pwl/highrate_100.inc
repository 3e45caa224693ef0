* generated file, do not edit: python3 benches/arrivals.py (seed 1)
* Poisson photons at 100 Mcounts/s for 5000 ns, 475 photons
* 448 arrivals, first at 500.00 ns, last at 5468.38 ns
* photon 500.00
* photon 515.32
* photon 527.46
* photon 541.19
* photon 545.68
* photon 574.21
* photon 584.52
* photon 589.67
* photon 595.92
* photon 634.92
* photon 642.52
* photon 644.36
* photon 645.97
* photon 657.59
* photon 665.86
* photon 689.59
* photon 691.63
* photon 696.93
* photon 709.95
* photon 710.46
* photon 711.50
* photon 719.39
* photon 722.48
* photon 723.61
* photon 726.64
* photon 736.64
* photon 744.11
* photon 744.93
* photon 745.69
* photon 764.70
* photon 775.01
* photon 776.91
* photon 796.70
* photon 796.92
* photon 801.51
* photon 820.32
* photon 832.71
* photon 836.05
* photon 858.24
* photon 867.35
* photon 887.41
* photon 909.74
* photon 915.28
* photon 926.54
* photon 934.40
* photon 963.36
* photon 979.36
* photon 992.30
* photon 1009.12
* photon 1072.10
* photon 1075.06
* photon 1077.31
* photon 1091.05
* photon 1105.76
* photon 1112.98
* photon 1119.66
* photon 1124.83
* photon 1146.26
* photon 1162.17
* photon 1170.96
* photon 1171.37
* photon 1190.42
* photon 1196.55
* photon 1198.65
* photon 1202.21
* photon 1213.96
* photon 1214.02
* photon 1215.30
* photon 1218.90
* photon 1240.72
* photon 1254.46
* photon 1289.79
* photon 1297.62
* photon 1306.11
* photon 1314.13
* photon 1321.59
* photon 1329.40
* photon 1346.47
* photon 1377.12
* photon 1382.37
* photon 1392.31
* photon 1395.99
* photon 1399.58
* photon 1406.64
* photon 1415.47
* photon 1423.45
* photon 1460.99
* photon 1462.77
* photon 1472.89
* photon 1524.98
* photon 1538.30
* photon 1546.64
* photon 1551.23
* photon 1556.37
* photon 1583.94
* photon 1606.51
* photon 1617.59
* photon 1640.49
* photon 1666.41
* photon 1685.14
* photon 1689.98
* photon 1696.22
* photon 1712.11
* photon 1716.77
* photon 1730.61
* photon 1737.18
* photon 1741.28
* photon 1747.37
* photon 1748.61
* photon 1752.99
* photon 1758.35
* photon 1758.53
* photon 1760.42
* photon 1763.43
* photon 1782.94
* photon 1791.85
* photon 1795.23
* photon 1856.10
* photon 1859.08
* photon 1866.29
* photon 1879.74
* photon 1891.49
* photon 1897.17
* photon 1912.18
* photon 1918.83
* photon 1931.40
* photon 1938.16
* photon 1973.74
* photon 1986.33
* photon 1987.29
* photon 1988.68
* photon 2022.65
* photon 2025.25
* photon 2025.51
* photon 2028.43
* photon 2034.97
* photon 2065.37
* photon 2070.46
* photon 2083.32
* photon 2101.30
* photon 2102.23
* photon 2111.69
* photon 2166.38
* photon 2174.36
* photon 2182.01
* photon 2186.27
* photon 2215.48
* photon 2250.41
* photon 2251.50
* photon 2259.55
* photon 2264.99
* photon 2276.13
* photon 2277.39
* photon 2280.47
* photon 2283.74
* photon 2290.27
* photon 2306.03
* photon 2325.54
* photon 2340.98
* photon 2352.28
* photon 2353.19
* photon 2358.13
* photon 2369.18
* photon 2372.66
* photon 2379.75
* photon 2403.30
* photon 2404.53
* photon 2423.76
* photon 2424.88
* photon 2429.76
* photon 2453.34
* photon 2455.59
* photon 2462.95
* photon 2468.34
* photon 2490.23
* photon 2538.59
* photon 2542.00
* photon 2548.78
* photon 2571.32
* photon 2579.19
* photon 2581.61
* photon 2595.87
* photon 2599.98
* photon 2606.63
* photon 2606.72
* photon 2651.79
* photon 2662.50
* photon 2688.51
* photon 2723.15
* photon 2726.26
* photon 2734.04
* photon 2739.84
* photon 2754.11
* photon 2772.59
* photon 2775.18
* photon 2778.39
* photon 2790.64
* photon 2795.94
* photon 2797.33
* photon 2799.50
* photon 2807.73
* photon 2816.86
* photon 2849.07
* photon 2856.68
* photon 2866.07
* photon 2867.68
* photon 2873.02
* photon 2876.30
* photon 2888.19
* photon 2891.30
* photon 2893.71
* photon 2898.29
* photon 2904.65
* photon 2908.78
* photon 2918.09
* photon 2920.09
* photon 2941.29
* photon 2953.14
* photon 2960.79
* photon 2961.39
* photon 2965.34
* photon 2977.06
* photon 2987.42
* photon 3004.13
* photon 3026.34
* photon 3030.13
* photon 3036.94
* photon 3040.95
* photon 3042.32
* photon 3043.83
* photon 3046.79
* photon 3047.71
* photon 3055.45
* photon 3067.59
* photon 3075.87
* photon 3087.41
* photon 3089.98
* photon 3092.20
* photon 3100.58
* photon 3122.15
* photon 3127.64
* photon 3127.68
* photon 3127.88
* photon 3131.52
* photon 3141.07
* photon 3141.95
* photon 3144.49
* photon 3155.91
* photon 3197.90
* photon 3202.07
* photon 3211.26
* photon 3218.57
* photon 3218.80
* photon 3222.80
* photon 3224.30
* photon 3227.19
* photon 3241.89
* photon 3253.32
* photon 3253.74
* photon 3254.55
* photon 3267.46
* photon 3268.55
* photon 3272.36
* photon 3275.50
* photon 3276.01
* photon 3276.33
* photon 3277.83
* photon 3282.93
* photon 3310.07
* photon 3320.24
* photon 3323.01
* photon 3334.39
* photon 3337.59
* photon 3344.83
* photon 3348.71
* photon 3378.40
* photon 3382.74
* photon 3399.01
* photon 3409.26
* photon 3427.80
* photon 3437.12
* photon 3457.55
* photon 3462.74
* photon 3474.10
* photon 3483.79
* photon 3491.29
* photon 3499.60
* photon 3507.27
* photon 3512.27
* photon 3535.13
* photon 3545.15
* photon 3553.12
* photon 3553.67
* photon 3560.77
* photon 3562.70
* photon 3565.12
* photon 3570.82
* photon 3578.72
* photon 3581.60
* photon 3584.76
* photon 3592.31
* photon 3598.72
* photon 3603.88
* photon 3604.98
* photon 3609.66
* photon 3620.29
* photon 3628.15
* photon 3636.02
* photon 3654.59
* photon 3667.43
* photon 3678.97
* photon 3679.28
* photon 3682.96
* photon 3694.43
* photon 3696.12
* photon 3720.59
* photon 3722.12
* photon 3743.25
* photon 3745.69
* photon 3764.12
* photon 3782.97
* photon 3787.06
* photon 3809.01
* photon 3810.75
* photon 3829.66
* photon 3834.47
* photon 3840.26
* photon 3841.51
* photon 3850.70
* photon 3853.84
* photon 3864.83
* photon 3880.89
* photon 3890.15
* photon 3890.23
* photon 3920.67
* photon 3945.89
* photon 3956.19
* photon 3960.96
* photon 3969.21
* photon 3990.65
* photon 3996.80
* photon 4011.91
* photon 4021.04
* photon 4026.53
* photon 4053.64
* photon 4058.89
* photon 4068.20
* photon 4068.75
* photon 4075.11
* photon 4075.49
* photon 4087.67
* photon 4087.68
* photon 4088.11
* photon 4089.29
* photon 4090.79
* photon 4097.88
* photon 4102.29
* photon 4105.45
* photon 4146.57
* photon 4170.54
* photon 4181.18
* photon 4197.38
* photon 4214.51
* photon 4217.32
* photon 4233.84
* photon 4236.58
* photon 4244.84
* photon 4249.27
* photon 4251.00
* photon 4266.00
* photon 4290.81
* photon 4294.57
* photon 4315.75
* photon 4320.00
* photon 4330.72
* photon 4385.42
* photon 4400.21
* photon 4400.78
* photon 4406.49
* photon 4411.21
* photon 4414.69
* photon 4431.63
* photon 4437.45
* photon 4449.46
* photon 4459.54
* photon 4466.86
* photon 4467.44
* photon 4478.62
* photon 4500.82
* photon 4502.71
* photon 4513.00
* photon 4519.68
* photon 4523.85
* photon 4536.24
* photon 4573.21
* photon 4573.43
* photon 4596.19
* photon 4601.02
* photon 4618.97
* photon 4620.89
* photon 4633.50
* photon 4634.55
* photon 4638.64
* photon 4673.68
* photon 4684.37
* photon 4699.72
* photon 4705.91
* photon 4712.28
* photon 4719.07
* photon 4733.90
* photon 4746.75
* photon 4748.90
* photon 4754.71
* photon 4762.52
* photon 4770.99
* photon 4797.13
* photon 4815.44
* photon 4817.06
* photon 4821.78
* photon 4822.93
* photon 4823.20
* photon 4823.98
* photon 4826.00
* photon 4840.53
* photon 4851.53
* photon 4867.52
* photon 4870.92
* photon 4872.61
* photon 4908.40
* photon 4925.89
* photon 4955.22
* photon 4955.41
* photon 4960.46
* photon 4970.51
* photon 4983.83
* photon 5008.21
* photon 5015.93
* photon 5020.89
* photon 5020.94
* photon 5037.23
* photon 5077.49
* photon 5101.27
* photon 5112.13
* photon 5116.32
* photon 5119.05
* photon 5133.97
* photon 5161.37
* photon 5193.64
* photon 5195.57
* photon 5204.37
* photon 5211.57
* photon 5217.15
* photon 5232.97
* photon 5260.42
* photon 5273.32
* photon 5285.37
* photon 5297.10
* photon 5307.70
* photon 5315.39
* photon 5318.24
* photon 5333.36
* photon 5334.63
* photon 5344.96
* photon 5349.85
* photon 5358.06
* photon 5368.32
* photon 5374.84
* photon 5413.05
* photon 5415.78
* photon 5415.90
* photon 5446.97
* photon 5450.71
* photon 5453.97
* photon 5459.34
* photon 5468.38
vtrig trig 0 pwl(
+ 0 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 515.27n 0 515.37n 1 515.77n 1 515.87n 0
+ 527.41n 0 527.51n 1 527.91n 1 528.01n 0
+ 541.14n 0 541.24n 1 541.64n 1 541.74n 0
+ 545.63n 0 545.73n 1 546.13n 1 546.23n 0
+ 574.16n 0 574.26n 1 574.66n 1 574.76n 0
+ 584.47n 0 584.57n 1 584.97n 1 585.07n 0
+ 589.62n 0 589.72n 1 590.12n 1 590.22n 0
+ 595.87n 0 595.97n 1 596.37n 1 596.47n 0
+ 634.87n 0 634.97n 1 635.37n 1 635.47n 0
+ 642.47n 0 642.57n 1 642.97n 1 643.07n 0
+ 644.31n 0 644.41n 1 644.81n 1 644.91n 0
+ 645.92n 0 646.02n 1 646.42n 1 646.52n 0
+ 657.54n 0 657.64n 1 658.04n 1 658.14n 0
+ 665.81n 0 665.91n 1 666.31n 1 666.41n 0
+ 689.54n 0 689.64n 1 690.04n 1 690.14n 0
+ 691.58n 0 691.68n 1 692.08n 1 692.18n 0
+ 696.88n 0 696.98n 1 697.38n 1 697.48n 0
+ 709.90n 0 710.00n 1 710.40n 1 710.50n 0
+ 711.45n 0 711.55n 1 711.95n 1 712.05n 0
+ 719.34n 0 719.44n 1 719.84n 1 719.94n 0
+ 722.43n 0 722.53n 1 722.93n 1 723.03n 0
+ 723.56n 0 723.66n 1 724.06n 1 724.16n 0
+ 726.59n 0 726.69n 1 727.09n 1 727.19n 0
+ 736.59n 0 736.69n 1 737.09n 1 737.19n 0
+ 744.06n 0 744.16n 1 744.56n 1 744.66n 0
+ 744.88n 0 744.98n 1 745.38n 1 745.48n 0
+ 745.64n 0 745.74n 1 746.14n 1 746.24n 0
+ 764.65n 0 764.75n 1 765.15n 1 765.25n 0
+ 774.96n 0 775.06n 1 775.46n 1 775.56n 0
+ 776.86n 0 776.96n 1 777.36n 1 777.46n 0
+ 796.65n 0 796.75n 1 797.15n 1 797.25n 0
+ 801.46n 0 801.56n 1 801.96n 1 802.06n 0
+ 820.27n 0 820.37n 1 820.77n 1 820.87n 0
+ 832.66n 0 832.76n 1 833.16n 1 833.26n 0
+ 836.00n 0 836.10n 1 836.50n 1 836.60n 0
+ 858.19n 0 858.29n 1 858.69n 1 858.79n 0
+ 867.30n 0 867.40n 1 867.80n 1 867.90n 0
+ 887.36n 0 887.46n 1 887.86n 1 887.96n 0
+ 909.69n 0 909.79n 1 910.19n 1 910.29n 0
+ 915.23n 0 915.33n 1 915.73n 1 915.83n 0
+ 926.49n 0 926.59n 1 926.99n 1 927.09n 0
+ 934.35n 0 934.45n 1 934.85n 1 934.95n 0
+ 963.31n 0 963.41n 1 963.81n 1 963.91n 0
+ 979.31n 0 979.41n 1 979.81n 1 979.91n 0
+ 992.25n 0 992.35n 1 992.75n 1 992.85n 0
+ 1009.07n 0 1009.17n 1 1009.57n 1 1009.67n 0
+ 1072.05n 0 1072.15n 1 1072.55n 1 1072.65n 0
+ 1075.01n 0 1075.11n 1 1075.51n 1 1075.61n 0
+ 1077.26n 0 1077.36n 1 1077.76n 1 1077.86n 0
+ 1091.00n 0 1091.10n 1 1091.50n 1 1091.60n 0
+ 1105.71n 0 1105.81n 1 1106.21n 1 1106.31n 0
+ 1112.93n 0 1113.03n 1 1113.43n 1 1113.53n 0
+ 1119.61n 0 1119.71n 1 1120.11n 1 1120.21n 0
+ 1124.78n 0 1124.88n 1 1125.28n 1 1125.38n 0
+ 1146.21n 0 1146.31n 1 1146.71n 1 1146.81n 0
+ 1162.12n 0 1162.22n 1 1162.62n 1 1162.72n 0
+ 1170.91n 0 1171.01n 1 1171.41n 1 1171.51n 0
+ 1190.37n 0 1190.47n 1 1190.87n 1 1190.97n 0
+ 1196.50n 0 1196.60n 1 1197.00n 1 1197.10n 0
+ 1198.60n 0 1198.70n 1 1199.10n 1 1199.20n 0
+ 1202.16n 0 1202.26n 1 1202.66n 1 1202.76n 0
+ 1213.91n 0 1214.01n 1 1214.41n 1 1214.51n 0
+ 1215.25n 0 1215.35n 1 1215.75n 1 1215.85n 0
+ 1218.85n 0 1218.95n 1 1219.35n 1 1219.45n 0
+ 1240.67n 0 1240.77n 1 1241.17n 1 1241.27n 0
+ 1254.41n 0 1254.51n 1 1254.91n 1 1255.01n 0
+ 1289.74n 0 1289.84n 1 1290.24n 1 1290.34n 0
+ 1297.57n 0 1297.67n 1 1298.07n 1 1298.17n 0
+ 1306.06n 0 1306.16n 1 1306.56n 1 1306.66n 0
+ 1314.08n 0 1314.18n 1 1314.58n 1 1314.68n 0
+ 1321.54n 0 1321.64n 1 1322.04n 1 1322.14n 0
+ 1329.35n 0 1329.45n 1 1329.85n 1 1329.95n 0
+ 1346.42n 0 1346.52n 1 1346.92n 1 1347.02n 0
+ 1377.07n 0 1377.17n 1 1377.57n 1 1377.67n 0
+ 1382.32n 0 1382.42n 1 1382.82n 1 1382.92n 0
+ 1392.26n 0 1392.36n 1 1392.76n 1 1392.86n 0
+ 1395.94n 0 1396.04n 1 1396.44n 1 1396.54n 0
+ 1399.53n 0 1399.63n 1 1400.03n 1 1400.13n 0
+ 1406.59n 0 1406.69n 1 1407.09n 1 1407.19n 0
+ 1415.42n 0 1415.52n 1 1415.92n 1 1416.02n 0
+ 1423.40n 0 1423.50n 1 1423.90n 1 1424.00n 0
+ 1460.94n 0 1461.04n 1 1461.44n 1 1461.54n 0
+ 1462.72n 0 1462.82n 1 1463.22n 1 1463.32n 0
+ 1472.84n 0 1472.94n 1 1473.34n 1 1473.44n 0
+ 1524.93n 0 1525.03n 1 1525.43n 1 1525.53n 0
+ 1538.25n 0 1538.35n 1 1538.75n 1 1538.85n 0
+ 1546.59n 0 1546.69n 1 1547.09n 1 1547.19n 0
+ 1551.18n 0 1551.28n 1 1551.68n 1 1551.78n 0
+ 1556.32n 0 1556.42n 1 1556.82n 1 1556.92n 0
+ 1583.89n 0 1583.99n 1 1584.39n 1 1584.49n 0
+ 1606.46n 0 1606.56n 1 1606.96n 1 1607.06n 0
+ 1617.54n 0 1617.64n 1 1618.04n 1 1618.14n 0
+ 1640.44n 0 1640.54n 1 1640.94n 1 1641.04n 0
+ 1666.36n 0 1666.46n 1 1666.86n 1 1666.96n 0
+ 1685.09n 0 1685.19n 1 1685.59n 1 1685.69n 0
+ 1689.93n 0 1690.03n 1 1690.43n 1 1690.53n 0
+ 1696.17n 0 1696.27n 1 1696.67n 1 1696.77n 0
+ 1712.06n 0 1712.16n 1 1712.56n 1 1712.66n 0
+ 1716.72n 0 1716.82n 1 1717.22n 1 1717.32n 0
+ 1730.56n 0 1730.66n 1 1731.06n 1 1731.16n 0
+ 1737.13n 0 1737.23n 1 1737.63n 1 1737.73n 0
+ 1741.23n 0 1741.33n 1 1741.73n 1 1741.83n 0
+ 1747.32n 0 1747.42n 1 1747.82n 1 1747.92n 0
+ 1748.56n 0 1748.66n 1 1749.06n 1 1749.16n 0
+ 1752.94n 0 1753.04n 1 1753.44n 1 1753.54n 0
+ 1758.30n 0 1758.40n 1 1758.80n 1 1758.90n 0
+ 1760.37n 0 1760.47n 1 1760.87n 1 1760.97n 0
+ 1763.38n 0 1763.48n 1 1763.88n 1 1763.98n 0
+ 1782.89n 0 1782.99n 1 1783.39n 1 1783.49n 0
+ 1791.80n 0 1791.90n 1 1792.30n 1 1792.40n 0
+ 1795.18n 0 1795.28n 1 1795.68n 1 1795.78n 0
+ 1856.05n 0 1856.15n 1 1856.55n 1 1856.65n 0
+ 1859.03n 0 1859.13n 1 1859.53n 1 1859.63n 0
+ 1866.24n 0 1866.34n 1 1866.74n 1 1866.84n 0
+ 1879.69n 0 1879.79n 1 1880.19n 1 1880.29n 0
+ 1891.44n 0 1891.54n 1 1891.94n 1 1892.04n 0
+ 1897.12n 0 1897.22n 1 1897.62n 1 1897.72n 0
+ 1912.13n 0 1912.23n 1 1912.63n 1 1912.73n 0
+ 1918.78n 0 1918.88n 1 1919.28n 1 1919.38n 0
+ 1931.35n 0 1931.45n 1 1931.85n 1 1931.95n 0
+ 1938.11n 0 1938.21n 1 1938.61n 1 1938.71n 0
+ 1973.69n 0 1973.79n 1 1974.19n 1 1974.29n 0
+ 1986.28n 0 1986.38n 1 1986.78n 1 1986.88n 0
+ 1987.24n 0 1987.34n 1 1987.74n 1 1987.84n 0
+ 1988.63n 0 1988.73n 1 1989.13n 1 1989.23n 0
+ 2022.60n 0 2022.70n 1 2023.10n 1 2023.20n 0
+ 2025.20n 0 2025.30n 1 2025.70n 1 2025.80n 0
+ 2028.38n 0 2028.48n 1 2028.88n 1 2028.98n 0
+ 2034.92n 0 2035.02n 1 2035.42n 1 2035.52n 0
+ 2065.32n 0 2065.42n 1 2065.82n 1 2065.92n 0
+ 2070.41n 0 2070.51n 1 2070.91n 1 2071.01n 0
+ 2083.27n 0 2083.37n 1 2083.77n 1 2083.87n 0
+ 2101.25n 0 2101.35n 1 2101.75n 1 2101.85n 0
+ 2102.18n 0 2102.28n 1 2102.68n 1 2102.78n 0
+ 2111.64n 0 2111.74n 1 2112.14n 1 2112.24n 0
+ 2166.33n 0 2166.43n 1 2166.83n 1 2166.93n 0
+ 2174.31n 0 2174.41n 1 2174.81n 1 2174.91n 0
+ 2181.96n 0 2182.06n 1 2182.46n 1 2182.56n 0
+ 2186.22n 0 2186.32n 1 2186.72n 1 2186.82n 0
+ 2215.43n 0 2215.53n 1 2215.93n 1 2216.03n 0
+ 2250.36n 0 2250.46n 1 2250.86n 1 2250.96n 0
+ 2251.45n 0 2251.55n 1 2251.95n 1 2252.05n 0
+ 2259.50n 0 2259.60n 1 2260.00n 1 2260.10n 0
+ 2264.94n 0 2265.04n 1 2265.44n 1 2265.54n 0
+ 2276.08n 0 2276.18n 1 2276.58n 1 2276.68n 0
+ 2277.34n 0 2277.44n 1 2277.84n 1 2277.94n 0
+ 2280.42n 0 2280.52n 1 2280.92n 1 2281.02n 0
+ 2283.69n 0 2283.79n 1 2284.19n 1 2284.29n 0
+ 2290.22n 0 2290.32n 1 2290.72n 1 2290.82n 0
+ 2305.98n 0 2306.08n 1 2306.48n 1 2306.58n 0
+ 2325.49n 0 2325.59n 1 2325.99n 1 2326.09n 0
+ 2340.93n 0 2341.03n 1 2341.43n 1 2341.53n 0
+ 2352.23n 0 2352.33n 1 2352.73n 1 2352.83n 0
+ 2353.14n 0 2353.24n 1 2353.64n 1 2353.74n 0
+ 2358.08n 0 2358.18n 1 2358.58n 1 2358.68n 0
+ 2369.13n 0 2369.23n 1 2369.63n 1 2369.73n 0
+ 2372.61n 0 2372.71n 1 2373.11n 1 2373.21n 0
+ 2379.70n 0 2379.80n 1 2380.20n 1 2380.30n 0
+ 2403.25n 0 2403.35n 1 2403.75n 1 2403.85n 0
+ 2404.48n 0 2404.58n 1 2404.98n 1 2405.08n 0
+ 2423.71n 0 2423.81n 1 2424.21n 1 2424.31n 0
+ 2424.83n 0 2424.93n 1 2425.33n 1 2425.43n 0
+ 2429.71n 0 2429.81n 1 2430.21n 1 2430.31n 0
+ 2453.29n 0 2453.39n 1 2453.79n 1 2453.89n 0
+ 2455.54n 0 2455.64n 1 2456.04n 1 2456.14n 0
+ 2462.90n 0 2463.00n 1 2463.40n 1 2463.50n 0
+ 2468.29n 0 2468.39n 1 2468.79n 1 2468.89n 0
+ 2490.18n 0 2490.28n 1 2490.68n 1 2490.78n 0
+ 2538.54n 0 2538.64n 1 2539.04n 1 2539.14n 0
+ 2541.95n 0 2542.05n 1 2542.45n 1 2542.55n 0
+ 2548.73n 0 2548.83n 1 2549.23n 1 2549.33n 0
+ 2571.27n 0 2571.37n 1 2571.77n 1 2571.87n 0
+ 2579.14n 0 2579.24n 1 2579.64n 1 2579.74n 0
+ 2581.56n 0 2581.66n 1 2582.06n 1 2582.16n 0
+ 2595.82n 0 2595.92n 1 2596.32n 1 2596.42n 0
+ 2599.93n 0 2600.03n 1 2600.43n 1 2600.53n 0
+ 2606.58n 0 2606.68n 1 2607.08n 1 2607.18n 0
+ 2651.74n 0 2651.84n 1 2652.24n 1 2652.34n 0
+ 2662.45n 0 2662.55n 1 2662.95n 1 2663.05n 0
+ 2688.46n 0 2688.56n 1 2688.96n 1 2689.06n 0
+ 2723.10n 0 2723.20n 1 2723.60n 1 2723.70n 0
+ 2726.21n 0 2726.31n 1 2726.71n 1 2726.81n 0
+ 2733.99n 0 2734.09n 1 2734.49n 1 2734.59n 0
+ 2739.79n 0 2739.89n 1 2740.29n 1 2740.39n 0
+ 2754.06n 0 2754.16n 1 2754.56n 1 2754.66n 0
+ 2772.54n 0 2772.64n 1 2773.04n 1 2773.14n 0
+ 2775.13n 0 2775.23n 1 2775.63n 1 2775.73n 0
+ 2778.34n 0 2778.44n 1 2778.84n 1 2778.94n 0
+ 2790.59n 0 2790.69n 1 2791.09n 1 2791.19n 0
+ 2795.89n 0 2795.99n 1 2796.39n 1 2796.49n 0
+ 2797.28n 0 2797.38n 1 2797.78n 1 2797.88n 0
+ 2799.45n 0 2799.55n 1 2799.95n 1 2800.05n 0
+ 2807.68n 0 2807.78n 1 2808.18n 1 2808.28n 0
+ 2816.81n 0 2816.91n 1 2817.31n 1 2817.41n 0
+ 2849.02n 0 2849.12n 1 2849.52n 1 2849.62n 0
+ 2856.63n 0 2856.73n 1 2857.13n 1 2857.23n 0
+ 2866.02n 0 2866.12n 1 2866.52n 1 2866.62n 0
+ 2867.63n 0 2867.73n 1 2868.13n 1 2868.23n 0
+ 2872.97n 0 2873.07n 1 2873.47n 1 2873.57n 0
+ 2876.25n 0 2876.35n 1 2876.75n 1 2876.85n 0
+ 2888.14n 0 2888.24n 1 2888.64n 1 2888.74n 0
+ 2891.25n 0 2891.35n 1 2891.75n 1 2891.85n 0
+ 2893.66n 0 2893.76n 1 2894.16n 1 2894.26n 0
+ 2898.24n 0 2898.34n 1 2898.74n 1 2898.84n 0
+ 2904.60n 0 2904.70n 1 2905.10n 1 2905.20n 0
+ 2908.73n 0 2908.83n 1 2909.23n 1 2909.33n 0
+ 2918.04n 0 2918.14n 1 2918.54n 1 2918.64n 0
+ 2920.04n 0 2920.14n 1 2920.54n 1 2920.64n 0
+ 2941.24n 0 2941.34n 1 2941.74n 1 2941.84n 0
+ 2953.09n 0 2953.19n 1 2953.59n 1 2953.69n 0
+ 2960.74n 0 2960.84n 1 2961.24n 1 2961.34n 0
+ 2965.29n 0 2965.39n 1 2965.79n 1 2965.89n 0
+ 2977.01n 0 2977.11n 1 2977.51n 1 2977.61n 0
+ 2987.37n 0 2987.47n 1 2987.87n 1 2987.97n 0
+ 3004.08n 0 3004.18n 1 3004.58n 1 3004.68n 0
+ 3026.29n 0 3026.39n 1 3026.79n 1 3026.89n 0
+ 3030.08n 0 3030.18n 1 3030.58n 1 3030.68n 0
+ 3036.89n 0 3036.99n 1 3037.39n 1 3037.49n 0
+ 3040.90n 0 3041.00n 1 3041.40n 1 3041.50n 0
+ 3042.27n 0 3042.37n 1 3042.77n 1 3042.87n 0
+ 3043.78n 0 3043.88n 1 3044.28n 1 3044.38n 0
+ 3046.74n 0 3046.84n 1 3047.24n 1 3047.34n 0
+ 3047.66n 0 3047.76n 1 3048.16n 1 3048.26n 0
+ 3055.40n 0 3055.50n 1 3055.90n 1 3056.00n 0
+ 3067.54n 0 3067.64n 1 3068.04n 1 3068.14n 0
+ 3075.82n 0 3075.92n 1 3076.32n 1 3076.42n 0
+ 3087.36n 0 3087.46n 1 3087.86n 1 3087.96n 0
+ 3089.93n 0 3090.03n 1 3090.43n 1 3090.53n 0
+ 3092.15n 0 3092.25n 1 3092.65n 1 3092.75n 0
+ 3100.53n 0 3100.63n 1 3101.03n 1 3101.13n 0
+ 3122.10n 0 3122.20n 1 3122.60n 1 3122.70n 0
+ 3127.59n 0 3127.69n 1 3128.09n 1 3128.19n 0
+ 3131.47n 0 3131.57n 1 3131.97n 1 3132.07n 0
+ 3141.02n 0 3141.12n 1 3141.52n 1 3141.62n 0
+ 3141.90n 0 3142.00n 1 3142.40n 1 3142.50n 0
+ 3144.44n 0 3144.54n 1 3144.94n 1 3145.04n 0
+ 3155.86n 0 3155.96n 1 3156.36n 1 3156.46n 0
+ 3197.85n 0 3197.95n 1 3198.35n 1 3198.45n 0
+ 3202.02n 0 3202.12n 1 3202.52n 1 3202.62n 0
+ 3211.21n 0 3211.31n 1 3211.71n 1 3211.81n 0
+ 3218.52n 0 3218.62n 1 3219.02n 1 3219.12n 0
+ 3222.75n 0 3222.85n 1 3223.25n 1 3223.35n 0
+ 3224.25n 0 3224.35n 1 3224.75n 1 3224.85n 0
+ 3227.14n 0 3227.24n 1 3227.64n 1 3227.74n 0
+ 3241.84n 0 3241.94n 1 3242.34n 1 3242.44n 0
+ 3253.27n 0 3253.37n 1 3253.77n 1 3253.87n 0
+ 3254.50n 0 3254.60n 1 3255.00n 1 3255.10n 0
+ 3267.41n 0 3267.51n 1 3267.91n 1 3268.01n 0
+ 3268.50n 0 3268.60n 1 3269.00n 1 3269.10n 0
+ 3272.31n 0 3272.41n 1 3272.81n 1 3272.91n 0
+ 3275.45n 0 3275.55n 1 3275.95n 1 3276.05n 0
+ 3276.28n 0 3276.38n 1 3276.78n 1 3276.88n 0
+ 3277.78n 0 3277.88n 1 3278.28n 1 3278.38n 0
+ 3282.88n 0 3282.98n 1 3283.38n 1 3283.48n 0
+ 3310.02n 0 3310.12n 1 3310.52n 1 3310.62n 0
+ 3320.19n 0 3320.29n 1 3320.69n 1 3320.79n 0
+ 3322.96n 0 3323.06n 1 3323.46n 1 3323.56n 0
+ 3334.34n 0 3334.44n 1 3334.84n 1 3334.94n 0
+ 3337.54n 0 3337.64n 1 3338.04n 1 3338.14n 0
+ 3344.78n 0 3344.88n 1 3345.28n 1 3345.38n 0
+ 3348.66n 0 3348.76n 1 3349.16n 1 3349.26n 0
+ 3378.35n 0 3378.45n 1 3378.85n 1 3378.95n 0
+ 3382.69n 0 3382.79n 1 3383.19n 1 3383.29n 0
+ 3398.96n 0 3399.06n 1 3399.46n 1 3399.56n 0
+ 3409.21n 0 3409.31n 1 3409.71n 1 3409.81n 0
+ 3427.75n 0 3427.85n 1 3428.25n 1 3428.35n 0
+ 3437.07n 0 3437.17n 1 3437.57n 1 3437.67n 0
+ 3457.50n 0 3457.60n 1 3458.00n 1 3458.10n 0
+ 3462.69n 0 3462.79n 1 3463.19n 1 3463.29n 0
+ 3474.05n 0 3474.15n 1 3474.55n 1 3474.65n 0
+ 3483.74n 0 3483.84n 1 3484.24n 1 3484.34n 0
+ 3491.24n 0 3491.34n 1 3491.74n 1 3491.84n 0
+ 3499.55n 0 3499.65n 1 3500.05n 1 3500.15n 0
+ 3507.22n 0 3507.32n 1 3507.72n 1 3507.82n 0
+ 3512.22n 0 3512.32n 1 3512.72n 1 3512.82n 0
+ 3535.08n 0 3535.18n 1 3535.58n 1 3535.68n 0
+ 3545.10n 0 3545.20n 1 3545.60n 1 3545.70n 0
+ 3553.07n 0 3553.17n 1 3553.57n 1 3553.67n 0
+ 3560.72n 0 3560.82n 1 3561.22n 1 3561.32n 0
+ 3562.65n 0 3562.75n 1 3563.15n 1 3563.25n 0
+ 3565.07n 0 3565.17n 1 3565.57n 1 3565.67n 0
+ 3570.77n 0 3570.87n 1 3571.27n 1 3571.37n 0
+ 3578.67n 0 3578.77n 1 3579.17n 1 3579.27n 0
+ 3581.55n 0 3581.65n 1 3582.05n 1 3582.15n 0
+ 3584.71n 0 3584.81n 1 3585.21n 1 3585.31n 0
+ 3592.26n 0 3592.36n 1 3592.76n 1 3592.86n 0
+ 3598.67n 0 3598.77n 1 3599.17n 1 3599.27n 0
+ 3603.83n 0 3603.93n 1 3604.33n 1 3604.43n 0
+ 3604.93n 0 3605.03n 1 3605.43n 1 3605.53n 0
+ 3609.61n 0 3609.71n 1 3610.11n 1 3610.21n 0
+ 3620.24n 0 3620.34n 1 3620.74n 1 3620.84n 0
+ 3628.10n 0 3628.20n 1 3628.60n 1 3628.70n 0
+ 3635.97n 0 3636.07n 1 3636.47n 1 3636.57n 0
+ 3654.54n 0 3654.64n 1 3655.04n 1 3655.14n 0
+ 3667.38n 0 3667.48n 1 3667.88n 1 3667.98n 0
+ 3678.92n 0 3679.02n 1 3679.42n 1 3679.52n 0
+ 3682.91n 0 3683.01n 1 3683.41n 1 3683.51n 0
+ 3694.38n 0 3694.48n 1 3694.88n 1 3694.98n 0
+ 3696.07n 0 3696.17n 1 3696.57n 1 3696.67n 0
+ 3720.54n 0 3720.64n 1 3721.04n 1 3721.14n 0
+ 3722.07n 0 3722.17n 1 3722.57n 1 3722.67n 0
+ 3743.20n 0 3743.30n 1 3743.70n 1 3743.80n 0
+ 3745.64n 0 3745.74n 1 3746.14n 1 3746.24n 0
+ 3764.07n 0 3764.17n 1 3764.57n 1 3764.67n 0
+ 3782.92n 0 3783.02n 1 3783.42n 1 3783.52n 0
+ 3787.01n 0 3787.11n 1 3787.51n 1 3787.61n 0
+ 3808.96n 0 3809.06n 1 3809.46n 1 3809.56n 0
+ 3810.70n 0 3810.80n 1 3811.20n 1 3811.30n 0
+ 3829.61n 0 3829.71n 1 3830.11n 1 3830.21n 0
+ 3834.42n 0 3834.52n 1 3834.92n 1 3835.02n 0
+ 3840.21n 0 3840.31n 1 3840.71n 1 3840.81n 0
+ 3841.46n 0 3841.56n 1 3841.96n 1 3842.06n 0
+ 3850.65n 0 3850.75n 1 3851.15n 1 3851.25n 0
+ 3853.79n 0 3853.89n 1 3854.29n 1 3854.39n 0
+ 3864.78n 0 3864.88n 1 3865.28n 1 3865.38n 0
+ 3880.84n 0 3880.94n 1 3881.34n 1 3881.44n 0
+ 3890.10n 0 3890.20n 1 3890.60n 1 3890.70n 0
+ 3920.62n 0 3920.72n 1 3921.12n 1 3921.22n 0
+ 3945.84n 0 3945.94n 1 3946.34n 1 3946.44n 0
+ 3956.14n 0 3956.24n 1 3956.64n 1 3956.74n 0
+ 3960.91n 0 3961.01n 1 3961.41n 1 3961.51n 0
+ 3969.16n 0 3969.26n 1 3969.66n 1 3969.76n 0
+ 3990.60n 0 3990.70n 1 3991.10n 1 3991.20n 0
+ 3996.75n 0 3996.85n 1 3997.25n 1 3997.35n 0
+ 4011.86n 0 4011.96n 1 4012.36n 1 4012.46n 0
+ 4020.99n 0 4021.09n 1 4021.49n 1 4021.59n 0
+ 4026.48n 0 4026.58n 1 4026.98n 1 4027.08n 0
+ 4053.59n 0 4053.69n 1 4054.09n 1 4054.19n 0
+ 4058.84n 0 4058.94n 1 4059.34n 1 4059.44n 0
+ 4068.15n 0 4068.25n 1 4068.65n 1 4068.75n 0
+ 4075.06n 0 4075.16n 1 4075.56n 1 4075.66n 0
+ 4087.62n 0 4087.72n 1 4088.12n 1 4088.22n 0
+ 4089.24n 0 4089.34n 1 4089.74n 1 4089.84n 0
+ 4090.74n 0 4090.84n 1 4091.24n 1 4091.34n 0
+ 4097.83n 0 4097.93n 1 4098.33n 1 4098.43n 0
+ 4102.24n 0 4102.34n 1 4102.74n 1 4102.84n 0
+ 4105.40n 0 4105.50n 1 4105.90n 1 4106.00n 0
+ 4146.52n 0 4146.62n 1 4147.02n 1 4147.12n 0
+ 4170.49n 0 4170.59n 1 4170.99n 1 4171.09n 0
+ 4181.13n 0 4181.23n 1 4181.63n 1 4181.73n 0
+ 4197.33n 0 4197.43n 1 4197.83n 1 4197.93n 0
+ 4214.46n 0 4214.56n 1 4214.96n 1 4215.06n 0
+ 4217.27n 0 4217.37n 1 4217.77n 1 4217.87n 0
+ 4233.79n 0 4233.89n 1 4234.29n 1 4234.39n 0
+ 4236.53n 0 4236.63n 1 4237.03n 1 4237.13n 0
+ 4244.79n 0 4244.89n 1 4245.29n 1 4245.39n 0
+ 4249.22n 0 4249.32n 1 4249.72n 1 4249.82n 0
+ 4250.95n 0 4251.05n 1 4251.45n 1 4251.55n 0
+ 4265.95n 0 4266.05n 1 4266.45n 1 4266.55n 0
+ 4290.76n 0 4290.86n 1 4291.26n 1 4291.36n 0
+ 4294.52n 0 4294.62n 1 4295.02n 1 4295.12n 0
+ 4315.70n 0 4315.80n 1 4316.20n 1 4316.30n 0
+ 4319.95n 0 4320.05n 1 4320.45n 1 4320.55n 0
+ 4330.67n 0 4330.77n 1 4331.17n 1 4331.27n 0
+ 4385.37n 0 4385.47n 1 4385.87n 1 4385.97n 0
+ 4400.16n 0 4400.26n 1 4400.66n 1 4400.76n 0
+ 4406.44n 0 4406.54n 1 4406.94n 1 4407.04n 0
+ 4411.16n 0 4411.26n 1 4411.66n 1 4411.76n 0
+ 4414.64n 0 4414.74n 1 4415.14n 1 4415.24n 0
+ 4431.58n 0 4431.68n 1 4432.08n 1 4432.18n 0
+ 4437.40n 0 4437.50n 1 4437.90n 1 4438.00n 0
+ 4449.41n 0 4449.51n 1 4449.91n 1 4450.01n 0
+ 4459.49n 0 4459.59n 1 4459.99n 1 4460.09n 0
+ 4466.81n 0 4466.91n 1 4467.31n 1 4467.41n 0
+ 4478.57n 0 4478.67n 1 4479.07n 1 4479.17n 0
+ 4500.77n 0 4500.87n 1 4501.27n 1 4501.37n 0
+ 4502.66n 0 4502.76n 1 4503.16n 1 4503.26n 0
+ 4512.95n 0 4513.05n 1 4513.45n 1 4513.55n 0
+ 4519.63n 0 4519.73n 1 4520.13n 1 4520.23n 0
+ 4523.80n 0 4523.90n 1 4524.30n 1 4524.40n 0
+ 4536.19n 0 4536.29n 1 4536.69n 1 4536.79n 0
+ 4573.16n 0 4573.26n 1 4573.66n 1 4573.76n 0
+ 4596.14n 0 4596.24n 1 4596.64n 1 4596.74n 0
+ 4600.97n 0 4601.07n 1 4601.47n 1 4601.57n 0
+ 4618.92n 0 4619.02n 1 4619.42n 1 4619.52n 0
+ 4620.84n 0 4620.94n 1 4621.34n 1 4621.44n 0
+ 4633.45n 0 4633.55n 1 4633.95n 1 4634.05n 0
+ 4634.50n 0 4634.60n 1 4635.00n 1 4635.10n 0
+ 4638.59n 0 4638.69n 1 4639.09n 1 4639.19n 0
+ 4673.63n 0 4673.73n 1 4674.13n 1 4674.23n 0
+ 4684.32n 0 4684.42n 1 4684.82n 1 4684.92n 0
+ 4699.67n 0 4699.77n 1 4700.17n 1 4700.27n 0
+ 4705.86n 0 4705.96n 1 4706.36n 1 4706.46n 0
+ 4712.23n 0 4712.33n 1 4712.73n 1 4712.83n 0
+ 4719.02n 0 4719.12n 1 4719.52n 1 4719.62n 0
+ 4733.85n 0 4733.95n 1 4734.35n 1 4734.45n 0
+ 4746.70n 0 4746.80n 1 4747.20n 1 4747.30n 0
+ 4748.85n 0 4748.95n 1 4749.35n 1 4749.45n 0
+ 4754.66n 0 4754.76n 1 4755.16n 1 4755.26n 0
+ 4762.47n 0 4762.57n 1 4762.97n 1 4763.07n 0
+ 4770.94n 0 4771.04n 1 4771.44n 1 4771.54n 0
+ 4797.08n 0 4797.18n 1 4797.58n 1 4797.68n 0
+ 4815.39n 0 4815.49n 1 4815.89n 1 4815.99n 0
+ 4817.01n 0 4817.11n 1 4817.51n 1 4817.61n 0
+ 4821.73n 0 4821.83n 1 4822.23n 1 4822.33n 0
+ 4822.88n 0 4822.98n 1 4823.38n 1 4823.48n 0
+ 4823.93n 0 4824.03n 1 4824.43n 1 4824.53n 0
+ 4825.95n 0 4826.05n 1 4826.45n 1 4826.55n 0
+ 4840.48n 0 4840.58n 1 4840.98n 1 4841.08n 0
+ 4851.48n 0 4851.58n 1 4851.98n 1 4852.08n 0
+ 4867.47n 0 4867.57n 1 4867.97n 1 4868.07n 0
+ 4870.87n 0 4870.97n 1 4871.37n 1 4871.47n 0
+ 4872.56n 0 4872.66n 1 4873.06n 1 4873.16n 0
+ 4908.35n 0 4908.45n 1 4908.85n 1 4908.95n 0
+ 4925.84n 0 4925.94n 1 4926.34n 1 4926.44n 0
+ 4955.17n 0 4955.27n 1 4955.67n 1 4955.77n 0
+ 4960.41n 0 4960.51n 1 4960.91n 1 4961.01n 0
+ 4970.46n 0 4970.56n 1 4970.96n 1 4971.06n 0
+ 4983.78n 0 4983.88n 1 4984.28n 1 4984.38n 0
+ 5008.16n 0 5008.26n 1 5008.66n 1 5008.76n 0
+ 5015.88n 0 5015.98n 1 5016.38n 1 5016.48n 0
+ 5020.84n 0 5020.94n 1 5021.34n 1 5021.44n 0
+ 5037.18n 0 5037.28n 1 5037.68n 1 5037.78n 0
+ 5077.44n 0 5077.54n 1 5077.94n 1 5078.04n 0
+ 5101.22n 0 5101.32n 1 5101.72n 1 5101.82n 0
+ 5112.08n 0 5112.18n 1 5112.58n 1 5112.68n 0
+ 5116.27n 0 5116.37n 1 5116.77n 1 5116.87n 0
+ 5119.00n 0 5119.10n 1 5119.50n 1 5119.60n 0
+ 5133.92n 0 5134.02n 1 5134.42n 1 5134.52n 0
+ 5161.32n 0 5161.42n 1 5161.82n 1 5161.92n 0
+ 5193.59n 0 5193.69n 1 5194.09n 1 5194.19n 0
+ 5195.52n 0 5195.62n 1 5196.02n 1 5196.12n 0
+ 5204.32n 0 5204.42n 1 5204.82n 1 5204.92n 0
+ 5211.52n 0 5211.62n 1 5212.02n 1 5212.12n 0
+ 5217.10n 0 5217.20n 1 5217.60n 1 5217.70n 0
+ 5232.92n 0 5233.02n 1 5233.42n 1 5233.52n 0
+ 5260.37n 0 5260.47n 1 5260.87n 1 5260.97n 0
+ 5273.27n 0 5273.37n 1 5273.77n 1 5273.87n 0
+ 5285.32n 0 5285.42n 1 5285.82n 1 5285.92n 0
+ 5297.05n 0 5297.15n 1 5297.55n 1 5297.65n 0
+ 5307.65n 0 5307.75n 1 5308.15n 1 5308.25n 0
+ 5315.34n 0 5315.44n 1 5315.84n 1 5315.94n 0
+ 5318.19n 0 5318.29n 1 5318.69n 1 5318.79n 0
+ 5333.31n 0 5333.41n 1 5333.81n 1 5333.91n 0
+ 5334.58n 0 5334.68n 1 5335.08n 1 5335.18n 0
+ 5344.91n 0 5345.01n 1 5345.41n 1 5345.51n 0
+ 5349.80n 0 5349.90n 1 5350.30n 1 5350.40n 0
+ 5358.01n 0 5358.11n 1 5358.51n 1 5358.61n 0
+ 5368.27n 0 5368.37n 1 5368.77n 1 5368.87n 0
+ 5374.79n 0 5374.89n 1 5375.29n 1 5375.39n 0
+ 5413.00n 0 5413.10n 1 5413.50n 1 5413.60n 0
+ 5415.73n 0 5415.83n 1 5416.23n 1 5416.33n 0
+ 5446.92n 0 5447.02n 1 5447.42n 1 5447.52n 0
+ 5450.66n 0 5450.76n 1 5451.16n 1 5451.26n 0
+ 5453.92n 0 5454.02n 1 5454.42n 1 5454.52n 0
+ 5459.29n 0 5459.39n 1 5459.79n 1 5459.89n 0
+ 5468.33n 0 5468.43n 1 5468.83n 1 5468.93n 0
+ )
