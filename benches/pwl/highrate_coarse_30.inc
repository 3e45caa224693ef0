* generated file, do not edit: python3 benches/arrivals.py (seed 1)
* Poisson photons at 30 Mcounts/s for 4000 ns, 135 photons, coarse range
* 134 arrivals, first at 500.00 ns, last at 4490.47 ns
* photon 500.00
* photon 540.98
* photon 553.75
* photon 579.25
* photon 599.10
* photon 622.31
* photon 640.33
* photon 646.45
* photon 663.23
* photon 679.66
* photon 687.13
* photon 743.72
* photon 758.60
* photon 764.08
* photon 791.97
* photon 854.08
* photon 904.64
* photon 937.07
* photon 980.84
* photon 994.49
* photon 999.62
* photon 1009.43
* photon 1023.76
* photon 1034.67
* photon 1055.69
* photon 1061.07
* photon 1065.72
* photon 1075.43
* photon 1082.72
* photon 1136.65
* photon 1162.36
* photon 1169.73
* photon 1188.42
* photon 1256.92
* photon 1285.65
* photon 1312.56
* photon 1329.11
* photon 1336.38
* photon 1369.11
* photon 1371.79
* photon 1423.21
* photon 1425.18
* photon 1470.91
* photon 1486.99
* photon 1525.22
* photon 1555.02
* photon 1559.63
* photon 1585.41
* photon 1587.98
* photon 1597.18
* photon 1613.20
* photon 1624.41
* photon 1660.54
* photon 1804.88
* photon 1819.59
* photon 1880.39
* photon 1888.89
* photon 1930.08
* photon 1944.32
* photon 1969.87
* photon 1972.96
* photon 2031.51
* photon 2039.32
* photon 2060.07
* photon 2071.50
* photon 2126.89
* photon 2156.82
* photon 2188.65
* photon 2235.50
* photon 2245.31
* photon 2247.31
* photon 2306.09
* photon 2318.73
* photon 2374.49
* photon 2479.10
* photon 2512.17
* photon 2515.80
* photon 2579.94
* photon 2613.39
* photon 2622.80
* photon 2630.57
* photon 2654.19
* photon 2658.51
* photon 2737.33
* photon 2778.35
* photon 2835.38
* photon 2851.52
* photon 2937.07
* photon 2941.86
* photon 2983.85
* photon 2993.64
* photon 2993.76
* photon 2998.05
* photon 3005.55
* photon 3053.59
* photon 3069.42
* photon 3091.35
* photon 3123.04
* photon 3133.42
* photon 3167.33
* photon 3204.44
* photon 3289.21
* photon 3312.51
* photon 3376.94
* photon 3491.42
* photon 3540.25
* photon 3558.48
* photon 3569.06
* photon 3572.49
* photon 3631.76
* photon 3636.39
* photon 3663.72
* photon 3683.89
* photon 3685.42
* photon 3693.46
* photon 3751.16
* photon 3776.95
* photon 3863.02
* photon 3942.54
* photon 3945.83
* photon 3983.62
* photon 3985.07
* photon 4003.38
* photon 4022.81
* photon 4127.60
* photon 4157.76
* photon 4164.78
* photon 4188.54
* photon 4213.13
* photon 4220.45
* photon 4235.31
* photon 4305.30
* photon 4438.25
* photon 4488.25
* photon 4490.47
vtrig trig 0 pwl(
+ 0 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 540.93n 0 541.03n 1 541.43n 1 541.53n 0
+ 553.70n 0 553.80n 1 554.20n 1 554.30n 0
+ 579.20n 0 579.30n 1 579.70n 1 579.80n 0
+ 599.05n 0 599.15n 1 599.55n 1 599.65n 0
+ 622.26n 0 622.36n 1 622.76n 1 622.86n 0
+ 640.28n 0 640.38n 1 640.78n 1 640.88n 0
+ 646.40n 0 646.50n 1 646.90n 1 647.00n 0
+ 663.18n 0 663.28n 1 663.68n 1 663.78n 0
+ 679.61n 0 679.71n 1 680.11n 1 680.21n 0
+ 687.08n 0 687.18n 1 687.58n 1 687.68n 0
+ 743.67n 0 743.77n 1 744.17n 1 744.27n 0
+ 758.55n 0 758.65n 1 759.05n 1 759.15n 0
+ 764.03n 0 764.13n 1 764.53n 1 764.63n 0
+ 791.92n 0 792.02n 1 792.42n 1 792.52n 0
+ 854.03n 0 854.13n 1 854.53n 1 854.63n 0
+ 904.59n 0 904.69n 1 905.09n 1 905.19n 0
+ 937.02n 0 937.12n 1 937.52n 1 937.62n 0
+ 980.79n 0 980.89n 1 981.29n 1 981.39n 0
+ 994.44n 0 994.54n 1 994.94n 1 995.04n 0
+ 999.57n 0 999.67n 1 1000.07n 1 1000.17n 0
+ 1009.38n 0 1009.48n 1 1009.88n 1 1009.98n 0
+ 1023.71n 0 1023.81n 1 1024.21n 1 1024.31n 0
+ 1034.62n 0 1034.72n 1 1035.12n 1 1035.22n 0
+ 1055.64n 0 1055.74n 1 1056.14n 1 1056.24n 0
+ 1061.02n 0 1061.12n 1 1061.52n 1 1061.62n 0
+ 1065.67n 0 1065.77n 1 1066.17n 1 1066.27n 0
+ 1075.38n 0 1075.48n 1 1075.88n 1 1075.98n 0
+ 1082.67n 0 1082.77n 1 1083.17n 1 1083.27n 0
+ 1136.60n 0 1136.70n 1 1137.10n 1 1137.20n 0
+ 1162.31n 0 1162.41n 1 1162.81n 1 1162.91n 0
+ 1169.68n 0 1169.78n 1 1170.18n 1 1170.28n 0
+ 1188.37n 0 1188.47n 1 1188.87n 1 1188.97n 0
+ 1256.87n 0 1256.97n 1 1257.37n 1 1257.47n 0
+ 1285.60n 0 1285.70n 1 1286.10n 1 1286.20n 0
+ 1312.51n 0 1312.61n 1 1313.01n 1 1313.11n 0
+ 1329.06n 0 1329.16n 1 1329.56n 1 1329.66n 0
+ 1336.33n 0 1336.43n 1 1336.83n 1 1336.93n 0
+ 1369.06n 0 1369.16n 1 1369.56n 1 1369.66n 0
+ 1371.74n 0 1371.84n 1 1372.24n 1 1372.34n 0
+ 1423.16n 0 1423.26n 1 1423.66n 1 1423.76n 0
+ 1425.13n 0 1425.23n 1 1425.63n 1 1425.73n 0
+ 1470.86n 0 1470.96n 1 1471.36n 1 1471.46n 0
+ 1486.94n 0 1487.04n 1 1487.44n 1 1487.54n 0
+ 1525.17n 0 1525.27n 1 1525.67n 1 1525.77n 0
+ 1554.97n 0 1555.07n 1 1555.47n 1 1555.57n 0
+ 1559.58n 0 1559.68n 1 1560.08n 1 1560.18n 0
+ 1585.36n 0 1585.46n 1 1585.86n 1 1585.96n 0
+ 1587.93n 0 1588.03n 1 1588.43n 1 1588.53n 0
+ 1597.13n 0 1597.23n 1 1597.63n 1 1597.73n 0
+ 1613.15n 0 1613.25n 1 1613.65n 1 1613.75n 0
+ 1624.36n 0 1624.46n 1 1624.86n 1 1624.96n 0
+ 1660.49n 0 1660.59n 1 1660.99n 1 1661.09n 0
+ 1804.83n 0 1804.93n 1 1805.33n 1 1805.43n 0
+ 1819.54n 0 1819.64n 1 1820.04n 1 1820.14n 0
+ 1880.34n 0 1880.44n 1 1880.84n 1 1880.94n 0
+ 1888.84n 0 1888.94n 1 1889.34n 1 1889.44n 0
+ 1930.03n 0 1930.13n 1 1930.53n 1 1930.63n 0
+ 1944.27n 0 1944.37n 1 1944.77n 1 1944.87n 0
+ 1969.82n 0 1969.92n 1 1970.32n 1 1970.42n 0
+ 1972.91n 0 1973.01n 1 1973.41n 1 1973.51n 0
+ 2031.46n 0 2031.56n 1 2031.96n 1 2032.06n 0
+ 2039.27n 0 2039.37n 1 2039.77n 1 2039.87n 0
+ 2060.02n 0 2060.12n 1 2060.52n 1 2060.62n 0
+ 2071.45n 0 2071.55n 1 2071.95n 1 2072.05n 0
+ 2126.84n 0 2126.94n 1 2127.34n 1 2127.44n 0
+ 2156.77n 0 2156.87n 1 2157.27n 1 2157.37n 0
+ 2188.60n 0 2188.70n 1 2189.10n 1 2189.20n 0
+ 2235.45n 0 2235.55n 1 2235.95n 1 2236.05n 0
+ 2245.26n 0 2245.36n 1 2245.76n 1 2245.86n 0
+ 2247.26n 0 2247.36n 1 2247.76n 1 2247.86n 0
+ 2306.04n 0 2306.14n 1 2306.54n 1 2306.64n 0
+ 2318.68n 0 2318.78n 1 2319.18n 1 2319.28n 0
+ 2374.44n 0 2374.54n 1 2374.94n 1 2375.04n 0
+ 2479.05n 0 2479.15n 1 2479.55n 1 2479.65n 0
+ 2512.12n 0 2512.22n 1 2512.62n 1 2512.72n 0
+ 2515.75n 0 2515.85n 1 2516.25n 1 2516.35n 0
+ 2579.89n 0 2579.99n 1 2580.39n 1 2580.49n 0
+ 2613.34n 0 2613.44n 1 2613.84n 1 2613.94n 0
+ 2622.75n 0 2622.85n 1 2623.25n 1 2623.35n 0
+ 2630.52n 0 2630.62n 1 2631.02n 1 2631.12n 0
+ 2654.14n 0 2654.24n 1 2654.64n 1 2654.74n 0
+ 2658.46n 0 2658.56n 1 2658.96n 1 2659.06n 0
+ 2737.28n 0 2737.38n 1 2737.78n 1 2737.88n 0
+ 2778.30n 0 2778.40n 1 2778.80n 1 2778.90n 0
+ 2835.33n 0 2835.43n 1 2835.83n 1 2835.93n 0
+ 2851.47n 0 2851.57n 1 2851.97n 1 2852.07n 0
+ 2937.02n 0 2937.12n 1 2937.52n 1 2937.62n 0
+ 2941.81n 0 2941.91n 1 2942.31n 1 2942.41n 0
+ 2983.80n 0 2983.90n 1 2984.30n 1 2984.40n 0
+ 2993.59n 0 2993.69n 1 2994.09n 1 2994.19n 0
+ 2998.00n 0 2998.10n 1 2998.50n 1 2998.60n 0
+ 3005.50n 0 3005.60n 1 3006.00n 1 3006.10n 0
+ 3053.54n 0 3053.64n 1 3054.04n 1 3054.14n 0
+ 3069.37n 0 3069.47n 1 3069.87n 1 3069.97n 0
+ 3091.30n 0 3091.40n 1 3091.80n 1 3091.90n 0
+ 3122.99n 0 3123.09n 1 3123.49n 1 3123.59n 0
+ 3133.37n 0 3133.47n 1 3133.87n 1 3133.97n 0
+ 3167.28n 0 3167.38n 1 3167.78n 1 3167.88n 0
+ 3204.39n 0 3204.49n 1 3204.89n 1 3204.99n 0
+ 3289.16n 0 3289.26n 1 3289.66n 1 3289.76n 0
+ 3312.46n 0 3312.56n 1 3312.96n 1 3313.06n 0
+ 3376.89n 0 3376.99n 1 3377.39n 1 3377.49n 0
+ 3491.37n 0 3491.47n 1 3491.87n 1 3491.97n 0
+ 3540.20n 0 3540.30n 1 3540.70n 1 3540.80n 0
+ 3558.43n 0 3558.53n 1 3558.93n 1 3559.03n 0
+ 3569.01n 0 3569.11n 1 3569.51n 1 3569.61n 0
+ 3572.44n 0 3572.54n 1 3572.94n 1 3573.04n 0
+ 3631.71n 0 3631.81n 1 3632.21n 1 3632.31n 0
+ 3636.34n 0 3636.44n 1 3636.84n 1 3636.94n 0
+ 3663.67n 0 3663.77n 1 3664.17n 1 3664.27n 0
+ 3683.84n 0 3683.94n 1 3684.34n 1 3684.44n 0
+ 3685.37n 0 3685.47n 1 3685.87n 1 3685.97n 0
+ 3693.41n 0 3693.51n 1 3693.91n 1 3694.01n 0
+ 3751.11n 0 3751.21n 1 3751.61n 1 3751.71n 0
+ 3776.90n 0 3777.00n 1 3777.40n 1 3777.50n 0
+ 3862.97n 0 3863.07n 1 3863.47n 1 3863.57n 0
+ 3942.49n 0 3942.59n 1 3942.99n 1 3943.09n 0
+ 3945.78n 0 3945.88n 1 3946.28n 1 3946.38n 0
+ 3983.57n 0 3983.67n 1 3984.07n 1 3984.17n 0
+ 3985.02n 0 3985.12n 1 3985.52n 1 3985.62n 0
+ 4003.33n 0 4003.43n 1 4003.83n 1 4003.93n 0
+ 4022.76n 0 4022.86n 1 4023.26n 1 4023.36n 0
+ 4127.55n 0 4127.65n 1 4128.05n 1 4128.15n 0
+ 4157.71n 0 4157.81n 1 4158.21n 1 4158.31n 0
+ 4164.73n 0 4164.83n 1 4165.23n 1 4165.33n 0
+ 4188.49n 0 4188.59n 1 4188.99n 1 4189.09n 0
+ 4213.08n 0 4213.18n 1 4213.58n 1 4213.68n 0
+ 4220.40n 0 4220.50n 1 4220.90n 1 4221.00n 0
+ 4235.26n 0 4235.36n 1 4235.76n 1 4235.86n 0
+ 4305.25n 0 4305.35n 1 4305.75n 1 4305.85n 0
+ 4438.20n 0 4438.30n 1 4438.70n 1 4438.80n 0
+ 4488.20n 0 4488.30n 1 4488.70n 1 4488.80n 0
+ 4490.42n 0 4490.52n 1 4490.92n 1 4491.02n 0
+ )
