* generated file, do not edit: python3 benches/arrivals.py (seed 1)
* Poisson photons at 30 Mcounts/s for 10000 ns, 293 photons
* 289 arrivals, first at 500.00 ns, last at 10491.25 ns
* photon 500.00
* photon 534.77
* photon 550.57
* photon 558.17
* photon 558.30
* photon 569.14
* photon 599.53
* photon 670.67
* photon 729.62
* photon 753.46
* photon 898.27
* photon 918.91
* photon 978.89
* photon 996.42
* photon 1041.92
* photon 1188.23
* photon 1200.37
* photon 1206.59
* photon 1238.85
* photon 1264.09
* photon 1278.94
* photon 1279.06
* photon 1295.49
* photon 1313.99
* photon 1331.31
* photon 1397.14
* photon 1426.41
* photon 1470.53
* photon 1546.59
* photon 1592.64
* photon 1615.26
* photon 1660.91
* photon 1695.00
* photon 1729.87
* photon 1762.98
* photon 1780.40
* photon 1813.48
* photon 1846.96
* photon 1939.18
* photon 1990.03
* photon 2052.45
* photon 2101.08
* photon 2157.39
* photon 2188.39
* photon 2202.72
* photon 2212.96
* photon 2254.00
* photon 2323.03
* photon 2349.22
* photon 2354.72
* photon 2414.37
* photon 2436.46
* photon 2457.44
* photon 2458.99
* photon 2482.79
* photon 2528.31
* photon 2546.62
* photon 2561.25
* photon 2596.90
* photon 2597.56
* photon 2621.15
* photon 2718.52
* photon 2757.61
* photon 2774.74
* photon 2813.66
* photon 2844.62
* photon 2852.43
* photon 2860.19
* photon 2932.58
* photon 2943.03
* photon 2945.62
* photon 3004.82
* photon 3029.51
* photon 3044.82
* photon 3068.70
* photon 3113.19
* photon 3119.34
* photon 3154.63
* photon 3196.29
* photon 3252.54
* photon 3263.02
* photon 3294.38
* photon 3303.18
* photon 3330.63
* photon 3336.94
* photon 3388.92
* photon 3456.10
* photon 3469.43
* photon 3477.81
* photon 3588.42
* photon 3629.30
* photon 3691.19
* photon 3692.22
* photon 3768.77
* photon 3801.24
* photon 3813.93
* photon 3832.77
* photon 3880.56
* photon 3931.86
* photon 3938.88
* photon 3971.65
* photon 3977.69
* photon 4098.15
* photon 4117.69
* photon 4199.14
* photon 4242.57
* photon 4273.64
* photon 4283.77
* photon 4308.70
* photon 4313.67
* photon 4318.62
* photon 4360.55
* photon 4375.48
* photon 4421.87
* photon 4431.04
* photon 4473.25
* photon 4515.50
* photon 4527.65
* photon 4531.40
* photon 4548.26
* photon 4570.86
* photon 4574.37
* photon 4581.26
* photon 4583.16
* photon 4613.50
* photon 4686.74
* photon 4694.88
* photon 4696.06
* photon 4736.63
* photon 4792.86
* photon 4903.78
* photon 4935.44
* photon 4949.41
* photon 5010.05
* photon 5014.24
* photon 5053.56
* photon 5056.90
* photon 5073.91
* photon 5096.68
* photon 5112.50
* photon 5118.65
* photon 5127.44
* photon 5184.63
* photon 5205.33
* photon 5234.24
* photon 5242.18
* photon 5284.01
* photon 5297.37
* photon 5327.39
* photon 5407.47
* photon 5580.26
* photon 5581.84
* photon 5635.06
* photon 5700.03
* photon 5712.86
* photon 5728.96
* photon 5757.90
* photon 5841.61
* photon 5858.63
* photon 5929.31
* photon 5976.68
* photon 5982.19
* photon 6063.85
* photon 6064.36
* photon 6069.59
* photon 6106.03
* photon 6107.99
* photon 6123.90
* photon 6128.54
* photon 6149.26
* photon 6210.34
* photon 6289.19
* photon 6290.39
* photon 6292.48
* photon 6353.70
* photon 6355.16
* photon 6365.81
* photon 6369.97
* photon 6373.15
* photon 6374.08
* photon 6407.91
* photon 6453.41
* photon 6492.10
* photon 6554.38
* photon 6590.64
* photon 6607.10
* photon 6640.34
* photon 6756.78
* photon 6790.98
* photon 6800.26
* photon 6802.33
* photon 6893.53
* photon 6923.29
* photon 6937.63
* photon 6968.62
* photon 6996.01
* photon 7020.63
* photon 7022.72
* photon 7037.25
* photon 7054.99
* photon 7062.40
* photon 7133.10
* photon 7151.50
* photon 7187.70
* photon 7229.37
* photon 7274.70
* photon 7317.27
* photon 7363.78
* photon 7373.44
* photon 7498.33
* photon 7503.79
* photon 7587.42
* photon 7651.69
* photon 7715.41
* photon 7717.22
* photon 7720.41
* photon 7776.31
* photon 7797.42
* photon 7812.83
* photon 7952.13
* photon 7953.49
* photon 7978.76
* photon 7998.29
* photon 8002.86
* photon 8019.62
* photon 8060.61
* photon 8131.93
* photon 8132.76
* photon 8157.54
* photon 8160.70
* photon 8214.41
* photon 8217.40
* photon 8218.56
* photon 8234.72
* photon 8278.69
* photon 8291.21
* photon 8295.85
* photon 8348.61
* photon 8403.43
* photon 8468.00
* photon 8480.07
* photon 8498.51
* photon 8507.90
* photon 8535.05
* photon 8548.40
* photon 8562.18
* photon 8613.20
* photon 8717.54
* photon 8746.79
* photon 8750.48
* photon 8785.72
* photon 8805.56
* photon 8953.07
* photon 8995.43
* photon 9055.45
* photon 9095.73
* photon 9121.30
* photon 9197.01
* photon 9256.39
* photon 9267.87
* photon 9273.56
* photon 9288.98
* photon 9313.52
* photon 9316.94
* photon 9331.06
* photon 9359.57
* photon 9361.06
* photon 9417.30
* photon 9452.40
* photon 9464.95
* photon 9476.76
* photon 9491.25
* photon 9504.37
* photon 9550.38
* photon 9573.56
* photon 9598.45
* photon 9603.82
* photon 9685.76
* photon 9698.89
* photon 9712.12
* photon 9714.50
* photon 9843.93
* photon 9865.71
* photon 9947.06
* photon 10034.59
* photon 10151.20
* photon 10207.56
* photon 10294.10
* photon 10379.26
* photon 10433.14
* photon 10437.96
* photon 10462.68
* photon 10491.25
vtrig trig 0 pwl(
+ 0 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 534.72n 0 534.82n 1 535.22n 1 535.32n 0
+ 550.52n 0 550.62n 1 551.02n 1 551.12n 0
+ 558.12n 0 558.22n 1 558.62n 1 558.72n 0
+ 569.09n 0 569.19n 1 569.59n 1 569.69n 0
+ 599.48n 0 599.58n 1 599.98n 1 600.08n 0
+ 670.62n 0 670.72n 1 671.12n 1 671.22n 0
+ 729.57n 0 729.67n 1 730.07n 1 730.17n 0
+ 753.41n 0 753.51n 1 753.91n 1 754.01n 0
+ 898.22n 0 898.32n 1 898.72n 1 898.82n 0
+ 918.86n 0 918.96n 1 919.36n 1 919.46n 0
+ 978.84n 0 978.94n 1 979.34n 1 979.44n 0
+ 996.37n 0 996.47n 1 996.87n 1 996.97n 0
+ 1041.87n 0 1041.97n 1 1042.37n 1 1042.47n 0
+ 1188.18n 0 1188.28n 1 1188.68n 1 1188.78n 0
+ 1200.32n 0 1200.42n 1 1200.82n 1 1200.92n 0
+ 1206.54n 0 1206.64n 1 1207.04n 1 1207.14n 0
+ 1238.80n 0 1238.90n 1 1239.30n 1 1239.40n 0
+ 1264.04n 0 1264.14n 1 1264.54n 1 1264.64n 0
+ 1278.89n 0 1278.99n 1 1279.39n 1 1279.49n 0
+ 1295.44n 0 1295.54n 1 1295.94n 1 1296.04n 0
+ 1313.94n 0 1314.04n 1 1314.44n 1 1314.54n 0
+ 1331.26n 0 1331.36n 1 1331.76n 1 1331.86n 0
+ 1397.09n 0 1397.19n 1 1397.59n 1 1397.69n 0
+ 1426.36n 0 1426.46n 1 1426.86n 1 1426.96n 0
+ 1470.48n 0 1470.58n 1 1470.98n 1 1471.08n 0
+ 1546.54n 0 1546.64n 1 1547.04n 1 1547.14n 0
+ 1592.59n 0 1592.69n 1 1593.09n 1 1593.19n 0
+ 1615.21n 0 1615.31n 1 1615.71n 1 1615.81n 0
+ 1660.86n 0 1660.96n 1 1661.36n 1 1661.46n 0
+ 1694.95n 0 1695.05n 1 1695.45n 1 1695.55n 0
+ 1729.82n 0 1729.92n 1 1730.32n 1 1730.42n 0
+ 1762.93n 0 1763.03n 1 1763.43n 1 1763.53n 0
+ 1780.35n 0 1780.45n 1 1780.85n 1 1780.95n 0
+ 1813.43n 0 1813.53n 1 1813.93n 1 1814.03n 0
+ 1846.91n 0 1847.01n 1 1847.41n 1 1847.51n 0
+ 1939.13n 0 1939.23n 1 1939.63n 1 1939.73n 0
+ 1989.98n 0 1990.08n 1 1990.48n 1 1990.58n 0
+ 2052.40n 0 2052.50n 1 2052.90n 1 2053.00n 0
+ 2101.03n 0 2101.13n 1 2101.53n 1 2101.63n 0
+ 2157.34n 0 2157.44n 1 2157.84n 1 2157.94n 0
+ 2188.34n 0 2188.44n 1 2188.84n 1 2188.94n 0
+ 2202.67n 0 2202.77n 1 2203.17n 1 2203.27n 0
+ 2212.91n 0 2213.01n 1 2213.41n 1 2213.51n 0
+ 2253.95n 0 2254.05n 1 2254.45n 1 2254.55n 0
+ 2322.98n 0 2323.08n 1 2323.48n 1 2323.58n 0
+ 2349.17n 0 2349.27n 1 2349.67n 1 2349.77n 0
+ 2354.67n 0 2354.77n 1 2355.17n 1 2355.27n 0
+ 2414.32n 0 2414.42n 1 2414.82n 1 2414.92n 0
+ 2436.41n 0 2436.51n 1 2436.91n 1 2437.01n 0
+ 2457.39n 0 2457.49n 1 2457.89n 1 2457.99n 0
+ 2458.94n 0 2459.04n 1 2459.44n 1 2459.54n 0
+ 2482.74n 0 2482.84n 1 2483.24n 1 2483.34n 0
+ 2528.26n 0 2528.36n 1 2528.76n 1 2528.86n 0
+ 2546.57n 0 2546.67n 1 2547.07n 1 2547.17n 0
+ 2561.20n 0 2561.30n 1 2561.70n 1 2561.80n 0
+ 2596.85n 0 2596.95n 1 2597.35n 1 2597.45n 0
+ 2621.10n 0 2621.20n 1 2621.60n 1 2621.70n 0
+ 2718.47n 0 2718.57n 1 2718.97n 1 2719.07n 0
+ 2757.56n 0 2757.66n 1 2758.06n 1 2758.16n 0
+ 2774.69n 0 2774.79n 1 2775.19n 1 2775.29n 0
+ 2813.61n 0 2813.71n 1 2814.11n 1 2814.21n 0
+ 2844.57n 0 2844.67n 1 2845.07n 1 2845.17n 0
+ 2852.38n 0 2852.48n 1 2852.88n 1 2852.98n 0
+ 2860.14n 0 2860.24n 1 2860.64n 1 2860.74n 0
+ 2932.53n 0 2932.63n 1 2933.03n 1 2933.13n 0
+ 2942.98n 0 2943.08n 1 2943.48n 1 2943.58n 0
+ 2945.57n 0 2945.67n 1 2946.07n 1 2946.17n 0
+ 3004.77n 0 3004.87n 1 3005.27n 1 3005.37n 0
+ 3029.46n 0 3029.56n 1 3029.96n 1 3030.06n 0
+ 3044.77n 0 3044.87n 1 3045.27n 1 3045.37n 0
+ 3068.65n 0 3068.75n 1 3069.15n 1 3069.25n 0
+ 3113.14n 0 3113.24n 1 3113.64n 1 3113.74n 0
+ 3119.29n 0 3119.39n 1 3119.79n 1 3119.89n 0
+ 3154.58n 0 3154.68n 1 3155.08n 1 3155.18n 0
+ 3196.24n 0 3196.34n 1 3196.74n 1 3196.84n 0
+ 3252.49n 0 3252.59n 1 3252.99n 1 3253.09n 0
+ 3262.97n 0 3263.07n 1 3263.47n 1 3263.57n 0
+ 3294.33n 0 3294.43n 1 3294.83n 1 3294.93n 0
+ 3303.13n 0 3303.23n 1 3303.63n 1 3303.73n 0
+ 3330.58n 0 3330.68n 1 3331.08n 1 3331.18n 0
+ 3336.89n 0 3336.99n 1 3337.39n 1 3337.49n 0
+ 3388.87n 0 3388.97n 1 3389.37n 1 3389.47n 0
+ 3456.05n 0 3456.15n 1 3456.55n 1 3456.65n 0
+ 3469.38n 0 3469.48n 1 3469.88n 1 3469.98n 0
+ 3477.76n 0 3477.86n 1 3478.26n 1 3478.36n 0
+ 3588.37n 0 3588.47n 1 3588.87n 1 3588.97n 0
+ 3629.25n 0 3629.35n 1 3629.75n 1 3629.85n 0
+ 3691.14n 0 3691.24n 1 3691.64n 1 3691.74n 0
+ 3692.17n 0 3692.27n 1 3692.67n 1 3692.77n 0
+ 3768.72n 0 3768.82n 1 3769.22n 1 3769.32n 0
+ 3801.19n 0 3801.29n 1 3801.69n 1 3801.79n 0
+ 3813.88n 0 3813.98n 1 3814.38n 1 3814.48n 0
+ 3832.72n 0 3832.82n 1 3833.22n 1 3833.32n 0
+ 3880.51n 0 3880.61n 1 3881.01n 1 3881.11n 0
+ 3931.81n 0 3931.91n 1 3932.31n 1 3932.41n 0
+ 3938.83n 0 3938.93n 1 3939.33n 1 3939.43n 0
+ 3971.60n 0 3971.70n 1 3972.10n 1 3972.20n 0
+ 3977.64n 0 3977.74n 1 3978.14n 1 3978.24n 0
+ 4098.10n 0 4098.20n 1 4098.60n 1 4098.70n 0
+ 4117.64n 0 4117.74n 1 4118.14n 1 4118.24n 0
+ 4199.09n 0 4199.19n 1 4199.59n 1 4199.69n 0
+ 4242.52n 0 4242.62n 1 4243.02n 1 4243.12n 0
+ 4273.59n 0 4273.69n 1 4274.09n 1 4274.19n 0
+ 4283.72n 0 4283.82n 1 4284.22n 1 4284.32n 0
+ 4308.65n 0 4308.75n 1 4309.15n 1 4309.25n 0
+ 4313.62n 0 4313.72n 1 4314.12n 1 4314.22n 0
+ 4318.57n 0 4318.67n 1 4319.07n 1 4319.17n 0
+ 4360.50n 0 4360.60n 1 4361.00n 1 4361.10n 0
+ 4375.43n 0 4375.53n 1 4375.93n 1 4376.03n 0
+ 4421.82n 0 4421.92n 1 4422.32n 1 4422.42n 0
+ 4430.99n 0 4431.09n 1 4431.49n 1 4431.59n 0
+ 4473.20n 0 4473.30n 1 4473.70n 1 4473.80n 0
+ 4515.45n 0 4515.55n 1 4515.95n 1 4516.05n 0
+ 4527.60n 0 4527.70n 1 4528.10n 1 4528.20n 0
+ 4531.35n 0 4531.45n 1 4531.85n 1 4531.95n 0
+ 4548.21n 0 4548.31n 1 4548.71n 1 4548.81n 0
+ 4570.81n 0 4570.91n 1 4571.31n 1 4571.41n 0
+ 4574.32n 0 4574.42n 1 4574.82n 1 4574.92n 0
+ 4581.21n 0 4581.31n 1 4581.71n 1 4581.81n 0
+ 4583.11n 0 4583.21n 1 4583.61n 1 4583.71n 0
+ 4613.45n 0 4613.55n 1 4613.95n 1 4614.05n 0
+ 4686.69n 0 4686.79n 1 4687.19n 1 4687.29n 0
+ 4694.83n 0 4694.93n 1 4695.33n 1 4695.43n 0
+ 4696.01n 0 4696.11n 1 4696.51n 1 4696.61n 0
+ 4736.58n 0 4736.68n 1 4737.08n 1 4737.18n 0
+ 4792.81n 0 4792.91n 1 4793.31n 1 4793.41n 0
+ 4903.73n 0 4903.83n 1 4904.23n 1 4904.33n 0
+ 4935.39n 0 4935.49n 1 4935.89n 1 4935.99n 0
+ 4949.36n 0 4949.46n 1 4949.86n 1 4949.96n 0
+ 5010.00n 0 5010.10n 1 5010.50n 1 5010.60n 0
+ 5014.19n 0 5014.29n 1 5014.69n 1 5014.79n 0
+ 5053.51n 0 5053.61n 1 5054.01n 1 5054.11n 0
+ 5056.85n 0 5056.95n 1 5057.35n 1 5057.45n 0
+ 5073.86n 0 5073.96n 1 5074.36n 1 5074.46n 0
+ 5096.63n 0 5096.73n 1 5097.13n 1 5097.23n 0
+ 5112.45n 0 5112.55n 1 5112.95n 1 5113.05n 0
+ 5118.60n 0 5118.70n 1 5119.10n 1 5119.20n 0
+ 5127.39n 0 5127.49n 1 5127.89n 1 5127.99n 0
+ 5184.58n 0 5184.68n 1 5185.08n 1 5185.18n 0
+ 5205.28n 0 5205.38n 1 5205.78n 1 5205.88n 0
+ 5234.19n 0 5234.29n 1 5234.69n 1 5234.79n 0
+ 5242.13n 0 5242.23n 1 5242.63n 1 5242.73n 0
+ 5283.96n 0 5284.06n 1 5284.46n 1 5284.56n 0
+ 5297.32n 0 5297.42n 1 5297.82n 1 5297.92n 0
+ 5327.34n 0 5327.44n 1 5327.84n 1 5327.94n 0
+ 5407.42n 0 5407.52n 1 5407.92n 1 5408.02n 0
+ 5580.21n 0 5580.31n 1 5580.71n 1 5580.81n 0
+ 5581.79n 0 5581.89n 1 5582.29n 1 5582.39n 0
+ 5635.01n 0 5635.11n 1 5635.51n 1 5635.61n 0
+ 5699.98n 0 5700.08n 1 5700.48n 1 5700.58n 0
+ 5712.81n 0 5712.91n 1 5713.31n 1 5713.41n 0
+ 5728.91n 0 5729.01n 1 5729.41n 1 5729.51n 0
+ 5757.85n 0 5757.95n 1 5758.35n 1 5758.45n 0
+ 5841.56n 0 5841.66n 1 5842.06n 1 5842.16n 0
+ 5858.58n 0 5858.68n 1 5859.08n 1 5859.18n 0
+ 5929.26n 0 5929.36n 1 5929.76n 1 5929.86n 0
+ 5976.63n 0 5976.73n 1 5977.13n 1 5977.23n 0
+ 5982.14n 0 5982.24n 1 5982.64n 1 5982.74n 0
+ 6063.80n 0 6063.90n 1 6064.30n 1 6064.40n 0
+ 6069.54n 0 6069.64n 1 6070.04n 1 6070.14n 0
+ 6105.98n 0 6106.08n 1 6106.48n 1 6106.58n 0
+ 6107.94n 0 6108.04n 1 6108.44n 1 6108.54n 0
+ 6123.85n 0 6123.95n 1 6124.35n 1 6124.45n 0
+ 6128.49n 0 6128.59n 1 6128.99n 1 6129.09n 0
+ 6149.21n 0 6149.31n 1 6149.71n 1 6149.81n 0
+ 6210.29n 0 6210.39n 1 6210.79n 1 6210.89n 0
+ 6289.14n 0 6289.24n 1 6289.64n 1 6289.74n 0
+ 6290.34n 0 6290.44n 1 6290.84n 1 6290.94n 0
+ 6292.43n 0 6292.53n 1 6292.93n 1 6293.03n 0
+ 6353.65n 0 6353.75n 1 6354.15n 1 6354.25n 0
+ 6355.11n 0 6355.21n 1 6355.61n 1 6355.71n 0
+ 6365.76n 0 6365.86n 1 6366.26n 1 6366.36n 0
+ 6369.92n 0 6370.02n 1 6370.42n 1 6370.52n 0
+ 6373.10n 0 6373.20n 1 6373.60n 1 6373.70n 0
+ 6374.03n 0 6374.13n 1 6374.53n 1 6374.63n 0
+ 6407.86n 0 6407.96n 1 6408.36n 1 6408.46n 0
+ 6453.36n 0 6453.46n 1 6453.86n 1 6453.96n 0
+ 6492.05n 0 6492.15n 1 6492.55n 1 6492.65n 0
+ 6554.33n 0 6554.43n 1 6554.83n 1 6554.93n 0
+ 6590.59n 0 6590.69n 1 6591.09n 1 6591.19n 0
+ 6607.05n 0 6607.15n 1 6607.55n 1 6607.65n 0
+ 6640.29n 0 6640.39n 1 6640.79n 1 6640.89n 0
+ 6756.73n 0 6756.83n 1 6757.23n 1 6757.33n 0
+ 6790.93n 0 6791.03n 1 6791.43n 1 6791.53n 0
+ 6800.21n 0 6800.31n 1 6800.71n 1 6800.81n 0
+ 6802.28n 0 6802.38n 1 6802.78n 1 6802.88n 0
+ 6893.48n 0 6893.58n 1 6893.98n 1 6894.08n 0
+ 6923.24n 0 6923.34n 1 6923.74n 1 6923.84n 0
+ 6937.58n 0 6937.68n 1 6938.08n 1 6938.18n 0
+ 6968.57n 0 6968.67n 1 6969.07n 1 6969.17n 0
+ 6995.96n 0 6996.06n 1 6996.46n 1 6996.56n 0
+ 7020.58n 0 7020.68n 1 7021.08n 1 7021.18n 0
+ 7022.67n 0 7022.77n 1 7023.17n 1 7023.27n 0
+ 7037.20n 0 7037.30n 1 7037.70n 1 7037.80n 0
+ 7054.94n 0 7055.04n 1 7055.44n 1 7055.54n 0
+ 7062.35n 0 7062.45n 1 7062.85n 1 7062.95n 0
+ 7133.05n 0 7133.15n 1 7133.55n 1 7133.65n 0
+ 7151.45n 0 7151.55n 1 7151.95n 1 7152.05n 0
+ 7187.65n 0 7187.75n 1 7188.15n 1 7188.25n 0
+ 7229.32n 0 7229.42n 1 7229.82n 1 7229.92n 0
+ 7274.65n 0 7274.75n 1 7275.15n 1 7275.25n 0
+ 7317.22n 0 7317.32n 1 7317.72n 1 7317.82n 0
+ 7363.73n 0 7363.83n 1 7364.23n 1 7364.33n 0
+ 7373.39n 0 7373.49n 1 7373.89n 1 7373.99n 0
+ 7498.28n 0 7498.38n 1 7498.78n 1 7498.88n 0
+ 7503.74n 0 7503.84n 1 7504.24n 1 7504.34n 0
+ 7587.37n 0 7587.47n 1 7587.87n 1 7587.97n 0
+ 7651.64n 0 7651.74n 1 7652.14n 1 7652.24n 0
+ 7715.36n 0 7715.46n 1 7715.86n 1 7715.96n 0
+ 7717.17n 0 7717.27n 1 7717.67n 1 7717.77n 0
+ 7720.36n 0 7720.46n 1 7720.86n 1 7720.96n 0
+ 7776.26n 0 7776.36n 1 7776.76n 1 7776.86n 0
+ 7797.37n 0 7797.47n 1 7797.87n 1 7797.97n 0
+ 7812.78n 0 7812.88n 1 7813.28n 1 7813.38n 0
+ 7952.08n 0 7952.18n 1 7952.58n 1 7952.68n 0
+ 7953.44n 0 7953.54n 1 7953.94n 1 7954.04n 0
+ 7978.71n 0 7978.81n 1 7979.21n 1 7979.31n 0
+ 7998.24n 0 7998.34n 1 7998.74n 1 7998.84n 0
+ 8002.81n 0 8002.91n 1 8003.31n 1 8003.41n 0
+ 8019.57n 0 8019.67n 1 8020.07n 1 8020.17n 0
+ 8060.56n 0 8060.66n 1 8061.06n 1 8061.16n 0
+ 8131.88n 0 8131.98n 1 8132.38n 1 8132.48n 0
+ 8132.71n 0 8132.81n 1 8133.21n 1 8133.31n 0
+ 8157.49n 0 8157.59n 1 8157.99n 1 8158.09n 0
+ 8160.65n 0 8160.75n 1 8161.15n 1 8161.25n 0
+ 8214.36n 0 8214.46n 1 8214.86n 1 8214.96n 0
+ 8217.35n 0 8217.45n 1 8217.85n 1 8217.95n 0
+ 8218.51n 0 8218.61n 1 8219.01n 1 8219.11n 0
+ 8234.67n 0 8234.77n 1 8235.17n 1 8235.27n 0
+ 8278.64n 0 8278.74n 1 8279.14n 1 8279.24n 0
+ 8291.16n 0 8291.26n 1 8291.66n 1 8291.76n 0
+ 8295.80n 0 8295.90n 1 8296.30n 1 8296.40n 0
+ 8348.56n 0 8348.66n 1 8349.06n 1 8349.16n 0
+ 8403.38n 0 8403.48n 1 8403.88n 1 8403.98n 0
+ 8467.95n 0 8468.05n 1 8468.45n 1 8468.55n 0
+ 8480.02n 0 8480.12n 1 8480.52n 1 8480.62n 0
+ 8498.46n 0 8498.56n 1 8498.96n 1 8499.06n 0
+ 8507.85n 0 8507.95n 1 8508.35n 1 8508.45n 0
+ 8535.00n 0 8535.10n 1 8535.50n 1 8535.60n 0
+ 8548.35n 0 8548.45n 1 8548.85n 1 8548.95n 0
+ 8562.13n 0 8562.23n 1 8562.63n 1 8562.73n 0
+ 8613.15n 0 8613.25n 1 8613.65n 1 8613.75n 0
+ 8717.49n 0 8717.59n 1 8717.99n 1 8718.09n 0
+ 8746.74n 0 8746.84n 1 8747.24n 1 8747.34n 0
+ 8750.43n 0 8750.53n 1 8750.93n 1 8751.03n 0
+ 8785.67n 0 8785.77n 1 8786.17n 1 8786.27n 0
+ 8805.51n 0 8805.61n 1 8806.01n 1 8806.11n 0
+ 8953.02n 0 8953.12n 1 8953.52n 1 8953.62n 0
+ 8995.38n 0 8995.48n 1 8995.88n 1 8995.98n 0
+ 9055.40n 0 9055.50n 1 9055.90n 1 9056.00n 0
+ 9095.68n 0 9095.78n 1 9096.18n 1 9096.28n 0
+ 9121.25n 0 9121.35n 1 9121.75n 1 9121.85n 0
+ 9196.96n 0 9197.06n 1 9197.46n 1 9197.56n 0
+ 9256.34n 0 9256.44n 1 9256.84n 1 9256.94n 0
+ 9267.82n 0 9267.92n 1 9268.32n 1 9268.42n 0
+ 9273.51n 0 9273.61n 1 9274.01n 1 9274.11n 0
+ 9288.93n 0 9289.03n 1 9289.43n 1 9289.53n 0
+ 9313.47n 0 9313.57n 1 9313.97n 1 9314.07n 0
+ 9316.89n 0 9316.99n 1 9317.39n 1 9317.49n 0
+ 9331.01n 0 9331.11n 1 9331.51n 1 9331.61n 0
+ 9359.52n 0 9359.62n 1 9360.02n 1 9360.12n 0
+ 9361.01n 0 9361.11n 1 9361.51n 1 9361.61n 0
+ 9417.25n 0 9417.35n 1 9417.75n 1 9417.85n 0
+ 9452.35n 0 9452.45n 1 9452.85n 1 9452.95n 0
+ 9464.90n 0 9465.00n 1 9465.40n 1 9465.50n 0
+ 9476.71n 0 9476.81n 1 9477.21n 1 9477.31n 0
+ 9491.20n 0 9491.30n 1 9491.70n 1 9491.80n 0
+ 9504.32n 0 9504.42n 1 9504.82n 1 9504.92n 0
+ 9550.33n 0 9550.43n 1 9550.83n 1 9550.93n 0
+ 9573.51n 0 9573.61n 1 9574.01n 1 9574.11n 0
+ 9598.40n 0 9598.50n 1 9598.90n 1 9599.00n 0
+ 9603.77n 0 9603.87n 1 9604.27n 1 9604.37n 0
+ 9685.71n 0 9685.81n 1 9686.21n 1 9686.31n 0
+ 9698.84n 0 9698.94n 1 9699.34n 1 9699.44n 0
+ 9712.07n 0 9712.17n 1 9712.57n 1 9712.67n 0
+ 9714.45n 0 9714.55n 1 9714.95n 1 9715.05n 0
+ 9843.88n 0 9843.98n 1 9844.38n 1 9844.48n 0
+ 9865.66n 0 9865.76n 1 9866.16n 1 9866.26n 0
+ 9947.01n 0 9947.11n 1 9947.51n 1 9947.61n 0
+ 10034.54n 0 10034.64n 1 10035.04n 1 10035.14n 0
+ 10151.15n 0 10151.25n 1 10151.65n 1 10151.75n 0
+ 10207.51n 0 10207.61n 1 10208.01n 1 10208.11n 0
+ 10294.05n 0 10294.15n 1 10294.55n 1 10294.65n 0
+ 10379.21n 0 10379.31n 1 10379.71n 1 10379.81n 0
+ 10433.09n 0 10433.19n 1 10433.59n 1 10433.69n 0
+ 10437.91n 0 10438.01n 1 10438.41n 1 10438.51n 0
+ 10462.63n 0 10462.73n 1 10463.13n 1 10463.23n 0
+ 10491.20n 0 10491.30n 1 10491.70n 1 10491.80n 0
+ )
