* generated file, do not edit: python3 benches/arrivals.py (seed 1)
* Poisson photons at 100 Mcounts/s for 2500 ns, 236 photons, coarse range
* 220 arrivals, first at 500.00 ns, last at 2982.93 ns
* photon 500.00
* photon 506.13
* photon 524.09
* photon 526.04
* photon 527.64
* photon 551.36
* photon 554.72
* photon 555.16
* photon 562.11
* photon 608.75
* photon 626.80
* photon 631.85
* photon 681.57
* photon 697.50
* photon 715.96
* photon 726.35
* photon 731.37
* photon 754.98
* photon 761.34
* photon 788.62
* photon 796.65
* photon 820.71
* photon 827.19
* photon 832.76
* photon 841.64
* photon 845.46
* photon 847.08
* photon 855.98
* photon 875.02
* photon 878.27
* photon 898.30
* photon 913.77
* photon 928.72
* photon 934.08
* photon 1000.98
* photon 1016.63
* photon 1025.20
* photon 1026.40
* photon 1034.93
* photon 1035.07
* photon 1058.32
* photon 1062.43
* photon 1067.02
* photon 1075.02
* photon 1085.17
* photon 1093.91
* photon 1100.54
* photon 1110.60
* photon 1129.38
* photon 1135.29
* photon 1142.22
* photon 1158.85
* photon 1158.88
* photon 1160.63
* photon 1164.56
* photon 1166.97
* photon 1189.60
* photon 1191.20
* photon 1192.34
* photon 1196.16
* photon 1203.27
* photon 1220.50
* photon 1274.88
* photon 1293.98
* photon 1303.37
* photon 1303.75
* photon 1304.41
* photon 1314.37
* photon 1331.51
* photon 1334.60
* photon 1369.41
* photon 1377.40
* photon 1385.93
* photon 1395.57
* photon 1396.35
* photon 1398.22
* photon 1425.74
* photon 1428.85
* photon 1429.72
* photon 1433.04
* photon 1445.99
* photon 1449.04
* photon 1451.40
* photon 1454.65
* photon 1461.20
* photon 1474.58
* photon 1478.17
* photon 1498.85
* photon 1536.10
* photon 1553.36
* photon 1554.14
* photon 1557.93
* photon 1583.94
* photon 1603.56
* photon 1604.99
* photon 1610.83
* photon 1615.35
* photon 1629.11
* photon 1629.40
* photon 1633.19
* photon 1647.04
* photon 1668.83
* photon 1669.24
* photon 1678.12
* photon 1689.01
* photon 1709.64
* photon 1715.17
* photon 1751.31
* photon 1753.51
* photon 1754.73
* photon 1756.12
* photon 1764.96
* photon 1766.27
* photon 1769.37
* photon 1771.56
* photon 1772.13
* photon 1804.93
* photon 1809.01
* photon 1842.26
* photon 1855.11
* photon 1857.59
* photon 1884.55
* photon 1884.64
* photon 1924.62
* photon 1924.95
* photon 1927.87
* photon 1935.90
* photon 1935.99
* photon 1950.46
* photon 1951.34
* photon 1968.33
* photon 1968.69
* photon 1976.20
* photon 1978.55
* photon 1981.96
* photon 1988.70
* photon 1993.34
* photon 1998.32
* photon 2008.92
* photon 2011.09
* photon 2013.09
* photon 2024.62
* photon 2028.14
* photon 2055.16
* photon 2060.72
* photon 2067.14
* photon 2067.37
* photon 2067.58
* photon 2068.69
* photon 2078.52
* photon 2089.44
* photon 2119.85
* photon 2125.51
* photon 2137.81
* photon 2142.02
* photon 2142.79
* photon 2148.24
* photon 2160.33
* photon 2176.64
* photon 2207.00
* photon 2224.85
* photon 2233.14
* photon 2241.13
* photon 2248.08
* photon 2254.57
* photon 2265.98
* photon 2274.55
* photon 2294.01
* photon 2299.99
* photon 2306.36
* photon 2324.20
* photon 2335.46
* photon 2342.89
* photon 2351.18
* photon 2367.56
* photon 2376.91
* photon 2379.91
* photon 2383.62
* photon 2392.90
* photon 2393.37
* photon 2399.49
* photon 2421.74
* photon 2424.38
* photon 2430.25
* photon 2442.27
* photon 2468.24
* photon 2480.16
* photon 2489.99
* photon 2494.83
* photon 2500.58
* photon 2510.85
* photon 2515.26
* photon 2530.63
* photon 2530.71
* photon 2544.63
* photon 2558.18
* photon 2561.84
* photon 2561.99
* photon 2566.12
* photon 2575.02
* photon 2590.48
* photon 2610.91
* photon 2613.25
* photon 2614.10
* photon 2615.38
* photon 2660.52
* photon 2670.89
* photon 2672.26
* photon 2684.00
* photon 2716.06
* photon 2725.41
* photon 2728.06
* photon 2760.86
* photon 2772.92
* photon 2774.94
* photon 2789.47
* photon 2796.49
* photon 2805.02
* photon 2809.57
* photon 2813.05
* photon 2818.50
* photon 2825.97
* photon 2832.16
* photon 2852.28
* photon 2853.05
* photon 2855.27
* photon 2883.00
* photon 2892.36
* photon 2901.97
* photon 2911.91
* photon 2914.70
* photon 2919.72
* photon 2922.08
* photon 2923.73
* photon 2969.31
* photon 2982.93
vtrig trig 0 pwl(
+ 0 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 506.08n 0 506.18n 1 506.58n 1 506.68n 0
+ 524.04n 0 524.14n 1 524.54n 1 524.64n 0
+ 525.99n 0 526.09n 1 526.49n 1 526.59n 0
+ 527.59n 0 527.69n 1 528.09n 1 528.19n 0
+ 551.31n 0 551.41n 1 551.81n 1 551.91n 0
+ 554.67n 0 554.77n 1 555.17n 1 555.27n 0
+ 562.06n 0 562.16n 1 562.56n 1 562.66n 0
+ 608.70n 0 608.80n 1 609.20n 1 609.30n 0
+ 626.75n 0 626.85n 1 627.25n 1 627.35n 0
+ 631.80n 0 631.90n 1 632.30n 1 632.40n 0
+ 681.52n 0 681.62n 1 682.02n 1 682.12n 0
+ 697.45n 0 697.55n 1 697.95n 1 698.05n 0
+ 715.91n 0 716.01n 1 716.41n 1 716.51n 0
+ 726.30n 0 726.40n 1 726.80n 1 726.90n 0
+ 731.32n 0 731.42n 1 731.82n 1 731.92n 0
+ 754.93n 0 755.03n 1 755.43n 1 755.53n 0
+ 761.29n 0 761.39n 1 761.79n 1 761.89n 0
+ 788.57n 0 788.67n 1 789.07n 1 789.17n 0
+ 796.60n 0 796.70n 1 797.10n 1 797.20n 0
+ 820.66n 0 820.76n 1 821.16n 1 821.26n 0
+ 827.14n 0 827.24n 1 827.64n 1 827.74n 0
+ 832.71n 0 832.81n 1 833.21n 1 833.31n 0
+ 841.59n 0 841.69n 1 842.09n 1 842.19n 0
+ 845.41n 0 845.51n 1 845.91n 1 846.01n 0
+ 847.03n 0 847.13n 1 847.53n 1 847.63n 0
+ 855.93n 0 856.03n 1 856.43n 1 856.53n 0
+ 874.97n 0 875.07n 1 875.47n 1 875.57n 0
+ 878.22n 0 878.32n 1 878.72n 1 878.82n 0
+ 898.25n 0 898.35n 1 898.75n 1 898.85n 0
+ 913.72n 0 913.82n 1 914.22n 1 914.32n 0
+ 928.67n 0 928.77n 1 929.17n 1 929.27n 0
+ 934.03n 0 934.13n 1 934.53n 1 934.63n 0
+ 1000.93n 0 1001.03n 1 1001.43n 1 1001.53n 0
+ 1016.58n 0 1016.68n 1 1017.08n 1 1017.18n 0
+ 1025.15n 0 1025.25n 1 1025.65n 1 1025.75n 0
+ 1026.35n 0 1026.45n 1 1026.85n 1 1026.95n 0
+ 1034.88n 0 1034.98n 1 1035.38n 1 1035.48n 0
+ 1058.27n 0 1058.37n 1 1058.77n 1 1058.87n 0
+ 1062.38n 0 1062.48n 1 1062.88n 1 1062.98n 0
+ 1066.97n 0 1067.07n 1 1067.47n 1 1067.57n 0
+ 1074.97n 0 1075.07n 1 1075.47n 1 1075.57n 0
+ 1085.12n 0 1085.22n 1 1085.62n 1 1085.72n 0
+ 1093.86n 0 1093.96n 1 1094.36n 1 1094.46n 0
+ 1100.49n 0 1100.59n 1 1100.99n 1 1101.09n 0
+ 1110.55n 0 1110.65n 1 1111.05n 1 1111.15n 0
+ 1129.33n 0 1129.43n 1 1129.83n 1 1129.93n 0
+ 1135.24n 0 1135.34n 1 1135.74n 1 1135.84n 0
+ 1142.17n 0 1142.27n 1 1142.67n 1 1142.77n 0
+ 1158.80n 0 1158.90n 1 1159.30n 1 1159.40n 0
+ 1160.58n 0 1160.68n 1 1161.08n 1 1161.18n 0
+ 1164.51n 0 1164.61n 1 1165.01n 1 1165.11n 0
+ 1166.92n 0 1167.02n 1 1167.42n 1 1167.52n 0
+ 1189.55n 0 1189.65n 1 1190.05n 1 1190.15n 0
+ 1191.15n 0 1191.25n 1 1191.65n 1 1191.75n 0
+ 1192.29n 0 1192.39n 1 1192.79n 1 1192.89n 0
+ 1196.11n 0 1196.21n 1 1196.61n 1 1196.71n 0
+ 1203.22n 0 1203.32n 1 1203.72n 1 1203.82n 0
+ 1220.45n 0 1220.55n 1 1220.95n 1 1221.05n 0
+ 1274.83n 0 1274.93n 1 1275.33n 1 1275.43n 0
+ 1293.93n 0 1294.03n 1 1294.43n 1 1294.53n 0
+ 1303.32n 0 1303.42n 1 1303.82n 1 1303.92n 0
+ 1304.36n 0 1304.46n 1 1304.86n 1 1304.96n 0
+ 1314.32n 0 1314.42n 1 1314.82n 1 1314.92n 0
+ 1331.46n 0 1331.56n 1 1331.96n 1 1332.06n 0
+ 1334.55n 0 1334.65n 1 1335.05n 1 1335.15n 0
+ 1369.36n 0 1369.46n 1 1369.86n 1 1369.96n 0
+ 1377.35n 0 1377.45n 1 1377.85n 1 1377.95n 0
+ 1385.88n 0 1385.98n 1 1386.38n 1 1386.48n 0
+ 1395.52n 0 1395.62n 1 1396.02n 1 1396.12n 0
+ 1396.30n 0 1396.40n 1 1396.80n 1 1396.90n 0
+ 1398.17n 0 1398.27n 1 1398.67n 1 1398.77n 0
+ 1425.69n 0 1425.79n 1 1426.19n 1 1426.29n 0
+ 1428.80n 0 1428.90n 1 1429.30n 1 1429.40n 0
+ 1429.67n 0 1429.77n 1 1430.17n 1 1430.27n 0
+ 1432.99n 0 1433.09n 1 1433.49n 1 1433.59n 0
+ 1445.94n 0 1446.04n 1 1446.44n 1 1446.54n 0
+ 1448.99n 0 1449.09n 1 1449.49n 1 1449.59n 0
+ 1451.35n 0 1451.45n 1 1451.85n 1 1451.95n 0
+ 1454.60n 0 1454.70n 1 1455.10n 1 1455.20n 0
+ 1461.15n 0 1461.25n 1 1461.65n 1 1461.75n 0
+ 1474.53n 0 1474.63n 1 1475.03n 1 1475.13n 0
+ 1478.12n 0 1478.22n 1 1478.62n 1 1478.72n 0
+ 1498.80n 0 1498.90n 1 1499.30n 1 1499.40n 0
+ 1536.05n 0 1536.15n 1 1536.55n 1 1536.65n 0
+ 1553.31n 0 1553.41n 1 1553.81n 1 1553.91n 0
+ 1554.09n 0 1554.19n 1 1554.59n 1 1554.69n 0
+ 1557.88n 0 1557.98n 1 1558.38n 1 1558.48n 0
+ 1583.89n 0 1583.99n 1 1584.39n 1 1584.49n 0
+ 1603.51n 0 1603.61n 1 1604.01n 1 1604.11n 0
+ 1604.94n 0 1605.04n 1 1605.44n 1 1605.54n 0
+ 1610.78n 0 1610.88n 1 1611.28n 1 1611.38n 0
+ 1615.30n 0 1615.40n 1 1615.80n 1 1615.90n 0
+ 1629.06n 0 1629.16n 1 1629.56n 1 1629.66n 0
+ 1633.14n 0 1633.24n 1 1633.64n 1 1633.74n 0
+ 1646.99n 0 1647.09n 1 1647.49n 1 1647.59n 0
+ 1668.78n 0 1668.88n 1 1669.28n 1 1669.38n 0
+ 1678.07n 0 1678.17n 1 1678.57n 1 1678.67n 0
+ 1688.96n 0 1689.06n 1 1689.46n 1 1689.56n 0
+ 1709.59n 0 1709.69n 1 1710.09n 1 1710.19n 0
+ 1715.12n 0 1715.22n 1 1715.62n 1 1715.72n 0
+ 1751.26n 0 1751.36n 1 1751.76n 1 1751.86n 0
+ 1753.46n 0 1753.56n 1 1753.96n 1 1754.06n 0
+ 1754.68n 0 1754.78n 1 1755.18n 1 1755.28n 0
+ 1756.07n 0 1756.17n 1 1756.57n 1 1756.67n 0
+ 1764.91n 0 1765.01n 1 1765.41n 1 1765.51n 0
+ 1766.22n 0 1766.32n 1 1766.72n 1 1766.82n 0
+ 1769.32n 0 1769.42n 1 1769.82n 1 1769.92n 0
+ 1771.51n 0 1771.61n 1 1772.01n 1 1772.11n 0
+ 1804.88n 0 1804.98n 1 1805.38n 1 1805.48n 0
+ 1808.96n 0 1809.06n 1 1809.46n 1 1809.56n 0
+ 1842.21n 0 1842.31n 1 1842.71n 1 1842.81n 0
+ 1855.06n 0 1855.16n 1 1855.56n 1 1855.66n 0
+ 1857.54n 0 1857.64n 1 1858.04n 1 1858.14n 0
+ 1884.50n 0 1884.60n 1 1885.00n 1 1885.10n 0
+ 1924.57n 0 1924.67n 1 1925.07n 1 1925.17n 0
+ 1927.82n 0 1927.92n 1 1928.32n 1 1928.42n 0
+ 1935.85n 0 1935.95n 1 1936.35n 1 1936.45n 0
+ 1950.41n 0 1950.51n 1 1950.91n 1 1951.01n 0
+ 1951.29n 0 1951.39n 1 1951.79n 1 1951.89n 0
+ 1968.28n 0 1968.38n 1 1968.78n 1 1968.88n 0
+ 1976.15n 0 1976.25n 1 1976.65n 1 1976.75n 0
+ 1978.50n 0 1978.60n 1 1979.00n 1 1979.10n 0
+ 1981.91n 0 1982.01n 1 1982.41n 1 1982.51n 0
+ 1988.65n 0 1988.75n 1 1989.15n 1 1989.25n 0
+ 1993.29n 0 1993.39n 1 1993.79n 1 1993.89n 0
+ 1998.27n 0 1998.37n 1 1998.77n 1 1998.87n 0
+ 2008.87n 0 2008.97n 1 2009.37n 1 2009.47n 0
+ 2011.04n 0 2011.14n 1 2011.54n 1 2011.64n 0
+ 2013.04n 0 2013.14n 1 2013.54n 1 2013.64n 0
+ 2024.57n 0 2024.67n 1 2025.07n 1 2025.17n 0
+ 2028.09n 0 2028.19n 1 2028.59n 1 2028.69n 0
+ 2055.11n 0 2055.21n 1 2055.61n 1 2055.71n 0
+ 2060.67n 0 2060.77n 1 2061.17n 1 2061.27n 0
+ 2067.09n 0 2067.19n 1 2067.59n 1 2067.69n 0
+ 2068.64n 0 2068.74n 1 2069.14n 1 2069.24n 0
+ 2078.47n 0 2078.57n 1 2078.97n 1 2079.07n 0
+ 2089.39n 0 2089.49n 1 2089.89n 1 2089.99n 0
+ 2119.80n 0 2119.90n 1 2120.30n 1 2120.40n 0
+ 2125.46n 0 2125.56n 1 2125.96n 1 2126.06n 0
+ 2137.76n 0 2137.86n 1 2138.26n 1 2138.36n 0
+ 2141.97n 0 2142.07n 1 2142.47n 1 2142.57n 0
+ 2142.74n 0 2142.84n 1 2143.24n 1 2143.34n 0
+ 2148.19n 0 2148.29n 1 2148.69n 1 2148.79n 0
+ 2160.28n 0 2160.38n 1 2160.78n 1 2160.88n 0
+ 2176.59n 0 2176.69n 1 2177.09n 1 2177.19n 0
+ 2206.95n 0 2207.05n 1 2207.45n 1 2207.55n 0
+ 2224.80n 0 2224.90n 1 2225.30n 1 2225.40n 0
+ 2233.09n 0 2233.19n 1 2233.59n 1 2233.69n 0
+ 2241.08n 0 2241.18n 1 2241.58n 1 2241.68n 0
+ 2248.03n 0 2248.13n 1 2248.53n 1 2248.63n 0
+ 2254.52n 0 2254.62n 1 2255.02n 1 2255.12n 0
+ 2265.93n 0 2266.03n 1 2266.43n 1 2266.53n 0
+ 2274.50n 0 2274.60n 1 2275.00n 1 2275.10n 0
+ 2293.96n 0 2294.06n 1 2294.46n 1 2294.56n 0
+ 2299.94n 0 2300.04n 1 2300.44n 1 2300.54n 0
+ 2306.31n 0 2306.41n 1 2306.81n 1 2306.91n 0
+ 2324.15n 0 2324.25n 1 2324.65n 1 2324.75n 0
+ 2335.41n 0 2335.51n 1 2335.91n 1 2336.01n 0
+ 2342.84n 0 2342.94n 1 2343.34n 1 2343.44n 0
+ 2351.13n 0 2351.23n 1 2351.63n 1 2351.73n 0
+ 2367.51n 0 2367.61n 1 2368.01n 1 2368.11n 0
+ 2376.86n 0 2376.96n 1 2377.36n 1 2377.46n 0
+ 2379.86n 0 2379.96n 1 2380.36n 1 2380.46n 0
+ 2383.57n 0 2383.67n 1 2384.07n 1 2384.17n 0
+ 2392.85n 0 2392.95n 1 2393.35n 1 2393.45n 0
+ 2399.44n 0 2399.54n 1 2399.94n 1 2400.04n 0
+ 2421.69n 0 2421.79n 1 2422.19n 1 2422.29n 0
+ 2424.33n 0 2424.43n 1 2424.83n 1 2424.93n 0
+ 2430.20n 0 2430.30n 1 2430.70n 1 2430.80n 0
+ 2442.22n 0 2442.32n 1 2442.72n 1 2442.82n 0
+ 2468.19n 0 2468.29n 1 2468.69n 1 2468.79n 0
+ 2480.11n 0 2480.21n 1 2480.61n 1 2480.71n 0
+ 2489.94n 0 2490.04n 1 2490.44n 1 2490.54n 0
+ 2494.78n 0 2494.88n 1 2495.28n 1 2495.38n 0
+ 2500.53n 0 2500.63n 1 2501.03n 1 2501.13n 0
+ 2510.80n 0 2510.90n 1 2511.30n 1 2511.40n 0
+ 2515.21n 0 2515.31n 1 2515.71n 1 2515.81n 0
+ 2530.58n 0 2530.68n 1 2531.08n 1 2531.18n 0
+ 2544.58n 0 2544.68n 1 2545.08n 1 2545.18n 0
+ 2558.13n 0 2558.23n 1 2558.63n 1 2558.73n 0
+ 2561.79n 0 2561.89n 1 2562.29n 1 2562.39n 0
+ 2566.07n 0 2566.17n 1 2566.57n 1 2566.67n 0
+ 2574.97n 0 2575.07n 1 2575.47n 1 2575.57n 0
+ 2590.43n 0 2590.53n 1 2590.93n 1 2591.03n 0
+ 2610.86n 0 2610.96n 1 2611.36n 1 2611.46n 0
+ 2613.20n 0 2613.30n 1 2613.70n 1 2613.80n 0
+ 2614.05n 0 2614.15n 1 2614.55n 1 2614.65n 0
+ 2615.33n 0 2615.43n 1 2615.83n 1 2615.93n 0
+ 2660.47n 0 2660.57n 1 2660.97n 1 2661.07n 0
+ 2670.84n 0 2670.94n 1 2671.34n 1 2671.44n 0
+ 2672.21n 0 2672.31n 1 2672.71n 1 2672.81n 0
+ 2683.95n 0 2684.05n 1 2684.45n 1 2684.55n 0
+ 2716.01n 0 2716.11n 1 2716.51n 1 2716.61n 0
+ 2725.36n 0 2725.46n 1 2725.86n 1 2725.96n 0
+ 2728.01n 0 2728.11n 1 2728.51n 1 2728.61n 0
+ 2760.81n 0 2760.91n 1 2761.31n 1 2761.41n 0
+ 2772.87n 0 2772.97n 1 2773.37n 1 2773.47n 0
+ 2774.89n 0 2774.99n 1 2775.39n 1 2775.49n 0
+ 2789.42n 0 2789.52n 1 2789.92n 1 2790.02n 0
+ 2796.44n 0 2796.54n 1 2796.94n 1 2797.04n 0
+ 2804.97n 0 2805.07n 1 2805.47n 1 2805.57n 0
+ 2809.52n 0 2809.62n 1 2810.02n 1 2810.12n 0
+ 2813.00n 0 2813.10n 1 2813.50n 1 2813.60n 0
+ 2818.45n 0 2818.55n 1 2818.95n 1 2819.05n 0
+ 2825.92n 0 2826.02n 1 2826.42n 1 2826.52n 0
+ 2832.11n 0 2832.21n 1 2832.61n 1 2832.71n 0
+ 2852.23n 0 2852.33n 1 2852.73n 1 2852.83n 0
+ 2853.00n 0 2853.10n 1 2853.50n 1 2853.60n 0
+ 2855.22n 0 2855.32n 1 2855.72n 1 2855.82n 0
+ 2882.95n 0 2883.05n 1 2883.45n 1 2883.55n 0
+ 2892.31n 0 2892.41n 1 2892.81n 1 2892.91n 0
+ 2901.92n 0 2902.02n 1 2902.42n 1 2902.52n 0
+ 2911.86n 0 2911.96n 1 2912.36n 1 2912.46n 0
+ 2914.65n 0 2914.75n 1 2915.15n 1 2915.25n 0
+ 2919.67n 0 2919.77n 1 2920.17n 1 2920.27n 0
+ 2922.03n 0 2922.13n 1 2922.53n 1 2922.63n 0
+ 2923.68n 0 2923.78n 1 2924.18n 1 2924.28n 0
+ 2969.26n 0 2969.36n 1 2969.76n 1 2969.86n 0
+ 2982.88n 0 2982.98n 1 2983.38n 1 2983.48n 0
+ )
