* generated file, do not edit: python3 tools/pairs.py pwl benches/pwl/pairs.inc
* 65 slots of 80 ns a range, fine from 500 ns, coarse from 5900 ns
* last slot ends at 11100 ns
vtrig trig 0 pwl(
+ 0 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 579.95n 0 580.05n 1 580.45n 1 580.55n 0
+ 659.95n 0 660.05n 1 660.45n 1 660.55n 0
+ 660.95n 0 661.05n 1 661.45n 1 661.55n 0
+ 739.95n 0 740.05n 1 740.45n 1 740.55n 0
+ 741.45n 0 741.55n 1 741.95n 1 742.05n 0
+ 819.95n 0 820.05n 1 820.45n 1 820.55n 0
+ 821.95n 0 822.05n 1 822.45n 1 822.55n 0
+ 899.95n 0 900.05n 1 900.45n 1 900.55n 0
+ 979.95n 0 980.05n 1 980.45n 1 980.55n 0
+ 982.20n 0 982.30n 1 982.70n 1 982.80n 0
+ 1059.95n 0 1060.05n 1 1060.45n 1 1060.55n 0
+ 1062.45n 0 1062.55n 1 1062.95n 1 1063.05n 0
+ 1139.95n 0 1140.05n 1 1140.45n 1 1140.55n 0
+ 1142.70n 0 1142.80n 1 1143.20n 1 1143.30n 0
+ 1219.95n 0 1220.05n 1 1220.45n 1 1220.55n 0
+ 1222.95n 0 1223.05n 1 1223.45n 1 1223.55n 0
+ 1299.95n 0 1300.05n 1 1300.45n 1 1300.55n 0
+ 1379.95n 0 1380.05n 1 1380.45n 1 1380.55n 0
+ 1383.20n 0 1383.30n 1 1383.70n 1 1383.80n 0
+ 1459.95n 0 1460.05n 1 1460.45n 1 1460.55n 0
+ 1463.45n 0 1463.55n 1 1463.95n 1 1464.05n 0
+ 1539.95n 0 1540.05n 1 1540.45n 1 1540.55n 0
+ 1543.70n 0 1543.80n 1 1544.20n 1 1544.30n 0
+ 1619.95n 0 1620.05n 1 1620.45n 1 1620.55n 0
+ 1623.95n 0 1624.05n 1 1624.45n 1 1624.55n 0
+ 1699.95n 0 1700.05n 1 1700.45n 1 1700.55n 0
+ 1779.95n 0 1780.05n 1 1780.45n 1 1780.55n 0
+ 1784.20n 0 1784.30n 1 1784.70n 1 1784.80n 0
+ 1859.95n 0 1860.05n 1 1860.45n 1 1860.55n 0
+ 1864.45n 0 1864.55n 1 1864.95n 1 1865.05n 0
+ 1939.95n 0 1940.05n 1 1940.45n 1 1940.55n 0
+ 1944.70n 0 1944.80n 1 1945.20n 1 1945.30n 0
+ 2019.95n 0 2020.05n 1 2020.45n 1 2020.55n 0
+ 2024.95n 0 2025.05n 1 2025.45n 1 2025.55n 0
+ 2099.95n 0 2100.05n 1 2100.45n 1 2100.55n 0
+ 2179.95n 0 2180.05n 1 2180.45n 1 2180.55n 0
+ 2185.20n 0 2185.30n 1 2185.70n 1 2185.80n 0
+ 2259.95n 0 2260.05n 1 2260.45n 1 2260.55n 0
+ 2265.45n 0 2265.55n 1 2265.95n 1 2266.05n 0
+ 2339.95n 0 2340.05n 1 2340.45n 1 2340.55n 0
+ 2345.70n 0 2345.80n 1 2346.20n 1 2346.30n 0
+ 2419.95n 0 2420.05n 1 2420.45n 1 2420.55n 0
+ 2425.95n 0 2426.05n 1 2426.45n 1 2426.55n 0
+ 2499.95n 0 2500.05n 1 2500.45n 1 2500.55n 0
+ 2579.95n 0 2580.05n 1 2580.45n 1 2580.55n 0
+ 2586.20n 0 2586.30n 1 2586.70n 1 2586.80n 0
+ 2659.95n 0 2660.05n 1 2660.45n 1 2660.55n 0
+ 2666.45n 0 2666.55n 1 2666.95n 1 2667.05n 0
+ 2739.95n 0 2740.05n 1 2740.45n 1 2740.55n 0
+ 2746.70n 0 2746.80n 1 2747.20n 1 2747.30n 0
+ 2819.95n 0 2820.05n 1 2820.45n 1 2820.55n 0
+ 2826.95n 0 2827.05n 1 2827.45n 1 2827.55n 0
+ 2899.95n 0 2900.05n 1 2900.45n 1 2900.55n 0
+ 2979.95n 0 2980.05n 1 2980.45n 1 2980.55n 0
+ 2987.20n 0 2987.30n 1 2987.70n 1 2987.80n 0
+ 3059.95n 0 3060.05n 1 3060.45n 1 3060.55n 0
+ 3067.45n 0 3067.55n 1 3067.95n 1 3068.05n 0
+ 3139.95n 0 3140.05n 1 3140.45n 1 3140.55n 0
+ 3147.70n 0 3147.80n 1 3148.20n 1 3148.30n 0
+ 3219.95n 0 3220.05n 1 3220.45n 1 3220.55n 0
+ 3227.95n 0 3228.05n 1 3228.45n 1 3228.55n 0
+ 3299.95n 0 3300.05n 1 3300.45n 1 3300.55n 0
+ 3379.95n 0 3380.05n 1 3380.45n 1 3380.55n 0
+ 3388.20n 0 3388.30n 1 3388.70n 1 3388.80n 0
+ 3459.95n 0 3460.05n 1 3460.45n 1 3460.55n 0
+ 3468.45n 0 3468.55n 1 3468.95n 1 3469.05n 0
+ 3539.95n 0 3540.05n 1 3540.45n 1 3540.55n 0
+ 3548.70n 0 3548.80n 1 3549.20n 1 3549.30n 0
+ 3619.95n 0 3620.05n 1 3620.45n 1 3620.55n 0
+ 3628.95n 0 3629.05n 1 3629.45n 1 3629.55n 0
+ 3699.95n 0 3700.05n 1 3700.45n 1 3700.55n 0
+ 3779.95n 0 3780.05n 1 3780.45n 1 3780.55n 0
+ 3789.20n 0 3789.30n 1 3789.70n 1 3789.80n 0
+ 3859.95n 0 3860.05n 1 3860.45n 1 3860.55n 0
+ 3869.45n 0 3869.55n 1 3869.95n 1 3870.05n 0
+ 3939.95n 0 3940.05n 1 3940.45n 1 3940.55n 0
+ 3949.70n 0 3949.80n 1 3950.20n 1 3950.30n 0
+ 4019.95n 0 4020.05n 1 4020.45n 1 4020.55n 0
+ 4029.95n 0 4030.05n 1 4030.45n 1 4030.55n 0
+ 4099.95n 0 4100.05n 1 4100.45n 1 4100.55n 0
+ 4179.95n 0 4180.05n 1 4180.45n 1 4180.55n 0
+ 4190.95n 0 4191.05n 1 4191.45n 1 4191.55n 0
+ 4259.95n 0 4260.05n 1 4260.45n 1 4260.55n 0
+ 4271.95n 0 4272.05n 1 4272.45n 1 4272.55n 0
+ 4339.95n 0 4340.05n 1 4340.45n 1 4340.55n 0
+ 4352.95n 0 4353.05n 1 4353.45n 1 4353.55n 0
+ 4419.95n 0 4420.05n 1 4420.45n 1 4420.55n 0
+ 4433.95n 0 4434.05n 1 4434.45n 1 4434.55n 0
+ 4499.95n 0 4500.05n 1 4500.45n 1 4500.55n 0
+ 4579.95n 0 4580.05n 1 4580.45n 1 4580.55n 0
+ 4594.95n 0 4595.05n 1 4595.45n 1 4595.55n 0
+ 4659.95n 0 4660.05n 1 4660.45n 1 4660.55n 0
+ 4675.95n 0 4676.05n 1 4676.45n 1 4676.55n 0
+ 4739.95n 0 4740.05n 1 4740.45n 1 4740.55n 0
+ 4756.95n 0 4757.05n 1 4757.45n 1 4757.55n 0
+ 4819.95n 0 4820.05n 1 4820.45n 1 4820.55n 0
+ 4837.95n 0 4838.05n 1 4838.45n 1 4838.55n 0
+ 4899.95n 0 4900.05n 1 4900.45n 1 4900.55n 0
+ 4979.95n 0 4980.05n 1 4980.45n 1 4980.55n 0
+ 4998.95n 0 4999.05n 1 4999.45n 1 4999.55n 0
+ 5059.95n 0 5060.05n 1 5060.45n 1 5060.55n 0
+ 5079.95n 0 5080.05n 1 5080.45n 1 5080.55n 0
+ 5139.95n 0 5140.05n 1 5140.45n 1 5140.55n 0
+ 5160.95n 0 5161.05n 1 5161.45n 1 5161.55n 0
+ 5219.95n 0 5220.05n 1 5220.45n 1 5220.55n 0
+ 5241.95n 0 5242.05n 1 5242.45n 1 5242.55n 0
+ 5299.95n 0 5300.05n 1 5300.45n 1 5300.55n 0
+ 5379.95n 0 5380.05n 1 5380.45n 1 5380.55n 0
+ 5402.95n 0 5403.05n 1 5403.45n 1 5403.55n 0
+ 5459.95n 0 5460.05n 1 5460.45n 1 5460.55n 0
+ 5483.95n 0 5484.05n 1 5484.45n 1 5484.55n 0
+ 5539.95n 0 5540.05n 1 5540.45n 1 5540.55n 0
+ 5564.95n 0 5565.05n 1 5565.45n 1 5565.55n 0
+ 5619.95n 0 5620.05n 1 5620.45n 1 5620.55n 0
+ 5899.95n 0 5900.05n 1 5900.45n 1 5900.55n 0
+ 5979.95n 0 5980.05n 1 5980.45n 1 5980.55n 0
+ 6059.95n 0 6060.05n 1 6060.45n 1 6060.55n 0
+ 6060.95n 0 6061.05n 1 6061.45n 1 6061.55n 0
+ 6139.95n 0 6140.05n 1 6140.45n 1 6140.55n 0
+ 6141.45n 0 6141.55n 1 6141.95n 1 6142.05n 0
+ 6219.95n 0 6220.05n 1 6220.45n 1 6220.55n 0
+ 6221.95n 0 6222.05n 1 6222.45n 1 6222.55n 0
+ 6299.95n 0 6300.05n 1 6300.45n 1 6300.55n 0
+ 6379.95n 0 6380.05n 1 6380.45n 1 6380.55n 0
+ 6382.20n 0 6382.30n 1 6382.70n 1 6382.80n 0
+ 6459.95n 0 6460.05n 1 6460.45n 1 6460.55n 0
+ 6462.45n 0 6462.55n 1 6462.95n 1 6463.05n 0
+ 6539.95n 0 6540.05n 1 6540.45n 1 6540.55n 0
+ 6542.70n 0 6542.80n 1 6543.20n 1 6543.30n 0
+ 6619.95n 0 6620.05n 1 6620.45n 1 6620.55n 0
+ 6622.95n 0 6623.05n 1 6623.45n 1 6623.55n 0
+ 6699.95n 0 6700.05n 1 6700.45n 1 6700.55n 0
+ 6779.95n 0 6780.05n 1 6780.45n 1 6780.55n 0
+ 6783.20n 0 6783.30n 1 6783.70n 1 6783.80n 0
+ 6859.95n 0 6860.05n 1 6860.45n 1 6860.55n 0
+ 6863.45n 0 6863.55n 1 6863.95n 1 6864.05n 0
+ 6939.95n 0 6940.05n 1 6940.45n 1 6940.55n 0
+ 6943.70n 0 6943.80n 1 6944.20n 1 6944.30n 0
+ 7019.95n 0 7020.05n 1 7020.45n 1 7020.55n 0
+ 7023.95n 0 7024.05n 1 7024.45n 1 7024.55n 0
+ 7099.95n 0 7100.05n 1 7100.45n 1 7100.55n 0
+ 7179.95n 0 7180.05n 1 7180.45n 1 7180.55n 0
+ 7184.20n 0 7184.30n 1 7184.70n 1 7184.80n 0
+ 7259.95n 0 7260.05n 1 7260.45n 1 7260.55n 0
+ 7264.45n 0 7264.55n 1 7264.95n 1 7265.05n 0
+ 7339.95n 0 7340.05n 1 7340.45n 1 7340.55n 0
+ 7344.70n 0 7344.80n 1 7345.20n 1 7345.30n 0
+ 7419.95n 0 7420.05n 1 7420.45n 1 7420.55n 0
+ 7424.95n 0 7425.05n 1 7425.45n 1 7425.55n 0
+ 7499.95n 0 7500.05n 1 7500.45n 1 7500.55n 0
+ 7579.95n 0 7580.05n 1 7580.45n 1 7580.55n 0
+ 7585.20n 0 7585.30n 1 7585.70n 1 7585.80n 0
+ 7659.95n 0 7660.05n 1 7660.45n 1 7660.55n 0
+ 7665.45n 0 7665.55n 1 7665.95n 1 7666.05n 0
+ 7739.95n 0 7740.05n 1 7740.45n 1 7740.55n 0
+ 7745.70n 0 7745.80n 1 7746.20n 1 7746.30n 0
+ 7819.95n 0 7820.05n 1 7820.45n 1 7820.55n 0
+ 7825.95n 0 7826.05n 1 7826.45n 1 7826.55n 0
+ 7899.95n 0 7900.05n 1 7900.45n 1 7900.55n 0
+ 7979.95n 0 7980.05n 1 7980.45n 1 7980.55n 0
+ 7986.20n 0 7986.30n 1 7986.70n 1 7986.80n 0
+ 8059.95n 0 8060.05n 1 8060.45n 1 8060.55n 0
+ 8066.45n 0 8066.55n 1 8066.95n 1 8067.05n 0
+ 8139.95n 0 8140.05n 1 8140.45n 1 8140.55n 0
+ 8146.70n 0 8146.80n 1 8147.20n 1 8147.30n 0
+ 8219.95n 0 8220.05n 1 8220.45n 1 8220.55n 0
+ 8226.95n 0 8227.05n 1 8227.45n 1 8227.55n 0
+ 8299.95n 0 8300.05n 1 8300.45n 1 8300.55n 0
+ 8379.95n 0 8380.05n 1 8380.45n 1 8380.55n 0
+ 8387.20n 0 8387.30n 1 8387.70n 1 8387.80n 0
+ 8459.95n 0 8460.05n 1 8460.45n 1 8460.55n 0
+ 8467.45n 0 8467.55n 1 8467.95n 1 8468.05n 0
+ 8539.95n 0 8540.05n 1 8540.45n 1 8540.55n 0
+ 8547.70n 0 8547.80n 1 8548.20n 1 8548.30n 0
+ 8619.95n 0 8620.05n 1 8620.45n 1 8620.55n 0
+ 8627.95n 0 8628.05n 1 8628.45n 1 8628.55n 0
+ 8699.95n 0 8700.05n 1 8700.45n 1 8700.55n 0
+ 8779.95n 0 8780.05n 1 8780.45n 1 8780.55n 0
+ 8788.20n 0 8788.30n 1 8788.70n 1 8788.80n 0
+ 8859.95n 0 8860.05n 1 8860.45n 1 8860.55n 0
+ 8868.45n 0 8868.55n 1 8868.95n 1 8869.05n 0
+ 8939.95n 0 8940.05n 1 8940.45n 1 8940.55n 0
+ 8948.70n 0 8948.80n 1 8949.20n 1 8949.30n 0
+ 9019.95n 0 9020.05n 1 9020.45n 1 9020.55n 0
+ 9028.95n 0 9029.05n 1 9029.45n 1 9029.55n 0
+ 9099.95n 0 9100.05n 1 9100.45n 1 9100.55n 0
+ 9179.95n 0 9180.05n 1 9180.45n 1 9180.55n 0
+ 9189.20n 0 9189.30n 1 9189.70n 1 9189.80n 0
+ 9259.95n 0 9260.05n 1 9260.45n 1 9260.55n 0
+ 9269.45n 0 9269.55n 1 9269.95n 1 9270.05n 0
+ 9339.95n 0 9340.05n 1 9340.45n 1 9340.55n 0
+ 9349.70n 0 9349.80n 1 9350.20n 1 9350.30n 0
+ 9419.95n 0 9420.05n 1 9420.45n 1 9420.55n 0
+ 9429.95n 0 9430.05n 1 9430.45n 1 9430.55n 0
+ 9499.95n 0 9500.05n 1 9500.45n 1 9500.55n 0
+ 9579.95n 0 9580.05n 1 9580.45n 1 9580.55n 0
+ 9590.95n 0 9591.05n 1 9591.45n 1 9591.55n 0
+ 9659.95n 0 9660.05n 1 9660.45n 1 9660.55n 0
+ 9671.95n 0 9672.05n 1 9672.45n 1 9672.55n 0
+ 9739.95n 0 9740.05n 1 9740.45n 1 9740.55n 0
+ 9752.95n 0 9753.05n 1 9753.45n 1 9753.55n 0
+ 9819.95n 0 9820.05n 1 9820.45n 1 9820.55n 0
+ 9833.95n 0 9834.05n 1 9834.45n 1 9834.55n 0
+ 9899.95n 0 9900.05n 1 9900.45n 1 9900.55n 0
+ 9979.95n 0 9980.05n 1 9980.45n 1 9980.55n 0
+ 9994.95n 0 9995.05n 1 9995.45n 1 9995.55n 0
+ 10059.95n 0 10060.05n 1 10060.45n 1 10060.55n 0
+ 10075.95n 0 10076.05n 1 10076.45n 1 10076.55n 0
+ 10139.95n 0 10140.05n 1 10140.45n 1 10140.55n 0
+ 10156.95n 0 10157.05n 1 10157.45n 1 10157.55n 0
+ 10219.95n 0 10220.05n 1 10220.45n 1 10220.55n 0
+ 10237.95n 0 10238.05n 1 10238.45n 1 10238.55n 0
+ 10299.95n 0 10300.05n 1 10300.45n 1 10300.55n 0
+ 10379.95n 0 10380.05n 1 10380.45n 1 10380.55n 0
+ 10398.95n 0 10399.05n 1 10399.45n 1 10399.55n 0
+ 10459.95n 0 10460.05n 1 10460.45n 1 10460.55n 0
+ 10479.95n 0 10480.05n 1 10480.45n 1 10480.55n 0
+ 10539.95n 0 10540.05n 1 10540.45n 1 10540.55n 0
+ 10560.95n 0 10561.05n 1 10561.45n 1 10561.55n 0
+ 10619.95n 0 10620.05n 1 10620.45n 1 10620.55n 0
+ 10641.95n 0 10642.05n 1 10642.45n 1 10642.55n 0
+ 10699.95n 0 10700.05n 1 10700.45n 1 10700.55n 0
+ 10779.95n 0 10780.05n 1 10780.45n 1 10780.55n 0
+ 10802.95n 0 10803.05n 1 10803.45n 1 10803.55n 0
+ 10859.95n 0 10860.05n 1 10860.45n 1 10860.55n 0
+ 10883.95n 0 10884.05n 1 10884.45n 1 10884.55n 0
+ 10939.95n 0 10940.05n 1 10940.45n 1 10940.55n 0
+ 10964.95n 0 10965.05n 1 10965.45n 1 10965.55n 0
+ 11019.95n 0 11020.05n 1 11020.45n 1 11020.55n 0
+ )
