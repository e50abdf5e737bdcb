* settling stimulus: written by benches/settling_schedule.py, do not edit
* Logic shapes from 0 to 1 and the differential input in volts, which the deck scales and splits

vph1_logic ph1_logic 0 pwl(0.0000n 1 334.0000n 1 335.0000n 0 588.2812n 0 589.2812n 1 822.2812n 1 823.2812n 0 1076.5625n 0 1077.5625n 1 1310.5625n 1 1311.5625n 0 1564.8438n 0 1565.8438n 1 1798.8438n 1 1799.8438n 0 2053.1250n 0 2054.1250n 1 2287.1250n 1 2288.1250n 0 2541.4062n 0 2542.4062n 1 2775.4062n 1 2776.4062n 0 3029.6875n 0 3030.6875n 1 3263.6875n 1 3264.6875n 0 3517.9688n 0 3518.9688n 1 3751.9688n 1 3752.9688n 0 4006.2500n 0 4007.2500n 1 4240.2500n 1 4241.2500n 0 4494.5312n 0 4495.5312n 1 4728.5312n 1 4729.5312n 0 4982.8125n 0 4983.8125n 1 5216.8125n 1 5217.8125n 0 5471.0938n 0 5472.0938n 1 5705.0938n 1 5706.0938n 0 5959.3750n 0 5960.3750n 1 6193.3750n 1 6194.3750n 0 6447.6562n 0 6448.6562n 1 6681.6562n 1 6682.6562n 0 6935.9375n 0 6936.9375n 1 7169.9375n 1 7170.9375n 0 7424.2188n 0 7425.2188n 1 7658.2188n 1 7659.2188n 0 7912.5000n 0 7913.5000n 1 8146.5000n 1 8147.5000n 0 8400.7812n 0 8401.7812n 1 8634.7812n 1 8635.7812n 0 9660.0625n 0 9661.0625n 1 9894.0625n 1 9895.0625n 0 10148.3438n 0 10149.3438n 1 10382.3438n 1 10383.3438n 0 11407.6250n 0 11408.6250n 1 11641.6250n 1 11642.6250n 0)
vph1d_logic ph1d_logic 0 pwl(0.0000n 1 339.0000n 1 340.0000n 0 593.2812n 0 594.2812n 1 827.2812n 1 828.2812n 0 1081.5625n 0 1082.5625n 1 1315.5625n 1 1316.5625n 0 1569.8438n 0 1570.8438n 1 1803.8438n 1 1804.8438n 0 2058.1250n 0 2059.1250n 1 2292.1250n 1 2293.1250n 0 2546.4062n 0 2547.4062n 1 2780.4062n 1 2781.4062n 0 3034.6875n 0 3035.6875n 1 3268.6875n 1 3269.6875n 0 3522.9688n 0 3523.9688n 1 3756.9688n 1 3757.9688n 0 4011.2500n 0 4012.2500n 1 4245.2500n 1 4246.2500n 0 4499.5312n 0 4500.5312n 1 4733.5312n 1 4734.5312n 0 4987.8125n 0 4988.8125n 1 5221.8125n 1 5222.8125n 0 5476.0938n 0 5477.0938n 1 5710.0938n 1 5711.0938n 0 5964.3750n 0 5965.3750n 1 6198.3750n 1 6199.3750n 0 6452.6562n 0 6453.6562n 1 6686.6562n 1 6687.6562n 0 6940.9375n 0 6941.9375n 1 7174.9375n 1 7175.9375n 0 7429.2188n 0 7430.2188n 1 7663.2188n 1 7664.2188n 0 7917.5000n 0 7918.5000n 1 8151.5000n 1 8152.5000n 0 8405.7812n 0 8406.7812n 1 8639.7812n 1 8640.7812n 0 9665.0625n 0 9666.0625n 1 9899.0625n 1 9900.0625n 0 10153.3438n 0 10154.3438n 1 10387.3438n 1 10388.3438n 0 11412.6250n 0 11413.6250n 1 11646.6250n 1 11647.6250n 0)
vph2_logic ph2_logic 0 pwl(0.0000n 0 344.1406n 0 345.1406n 1 578.1406n 1 579.1406n 0 832.4219n 0 833.4219n 1 1066.4219n 1 1067.4219n 0 1320.7031n 0 1321.7031n 1 1554.7031n 1 1555.7031n 0 1808.9844n 0 1809.9844n 1 2042.9844n 1 2043.9844n 0 2297.2656n 0 2298.2656n 1 2531.2656n 1 2532.2656n 0 2785.5469n 0 2786.5469n 1 3019.5469n 1 3020.5469n 0 3273.8281n 0 3274.8281n 1 3507.8281n 1 3508.8281n 0 3762.1094n 0 3763.1094n 1 3996.1094n 1 3997.1094n 0 4250.3906n 0 4251.3906n 1 4484.3906n 1 4485.3906n 0 4738.6719n 0 4739.6719n 1 4972.6719n 1 4973.6719n 0 5226.9531n 0 5227.9531n 1 5460.9531n 1 5461.9531n 0 5715.2344n 0 5716.2344n 1 5949.2344n 1 5950.2344n 0 6203.5156n 0 6204.5156n 1 6437.5156n 1 6438.5156n 0 6691.7969n 0 6692.7969n 1 6925.7969n 1 6926.7969n 0 7180.0781n 0 7181.0781n 1 7414.0781n 1 7415.0781n 0 7668.3594n 0 7669.3594n 1 7902.3594n 1 7903.3594n 0 8156.6406n 0 8157.6406n 1 8390.6406n 1 8391.6406n 0 8644.9219n 0 8645.9219n 1 9649.9219n 1 9650.9219n 0 9904.2031n 0 9905.2031n 1 10138.2031n 1 10139.2031n 0 10392.4844n 0 10393.4844n 1 11397.4844n 1 11398.4844n 0 11651.7656n 0 11652.7656n 1 12656.7656n 1 12657.7656n 0)
vph2d_logic ph2d_logic 0 pwl(0.0000n 0 349.1406n 0 350.1406n 1 583.1406n 1 584.1406n 0 837.4219n 0 838.4219n 1 1071.4219n 1 1072.4219n 0 1325.7031n 0 1326.7031n 1 1559.7031n 1 1560.7031n 0 1813.9844n 0 1814.9844n 1 2047.9844n 1 2048.9844n 0 2302.2656n 0 2303.2656n 1 2536.2656n 1 2537.2656n 0 2790.5469n 0 2791.5469n 1 3024.5469n 1 3025.5469n 0 3278.8281n 0 3279.8281n 1 3512.8281n 1 3513.8281n 0 3767.1094n 0 3768.1094n 1 4001.1094n 1 4002.1094n 0 4255.3906n 0 4256.3906n 1 4489.3906n 1 4490.3906n 0 4743.6719n 0 4744.6719n 1 4977.6719n 1 4978.6719n 0 5231.9531n 0 5232.9531n 1 5465.9531n 1 5466.9531n 0 5720.2344n 0 5721.2344n 1 5954.2344n 1 5955.2344n 0 6208.5156n 0 6209.5156n 1 6442.5156n 1 6443.5156n 0 6696.7969n 0 6697.7969n 1 6930.7969n 1 6931.7969n 0 7185.0781n 0 7186.0781n 1 7419.0781n 1 7420.0781n 0 7673.3594n 0 7674.3594n 1 7907.3594n 1 7908.3594n 0 8161.6406n 0 8162.6406n 1 8395.6406n 1 8396.6406n 0 8649.9219n 0 8650.9219n 1 9654.9219n 1 9655.9219n 0 9909.2031n 0 9910.2031n 1 10143.2031n 1 10144.2031n 0 10397.4844n 0 10398.4844n 1 11402.4844n 1 11403.4844n 0 11656.7656n 0 11657.7656n 1 12661.7656n 1 12662.7656n 0)
vinput_diff input_diff 0 pwl(0.0000n 0 8300.7812n 0 8301.7812n 1.5 9560.0625n 1.5 9561.0625n 0.4 10048.3438n 0.4 10049.3438n 1.5 11307.6250n 1.5 11308.6250n -1.5)
vdecision_logic decision_logic 0 pwl(0.0000n 1 688.2812n 1 689.2812n 0 1176.5625n 0 1177.5625n 1 1664.8438n 1 1665.8438n 0 2153.1250n 0 2154.1250n 1 2641.4062n 1 2642.4062n 0 3129.6875n 0 3130.6875n 1 3617.9688n 1 3618.9688n 0 4106.2500n 0 4107.2500n 1 4594.5312n 1 4595.5312n 0 5082.8125n 0 5083.8125n 1 5571.0938n 1 5572.0938n 0 6059.3750n 0 6060.3750n 1 6547.6562n 1 6548.6562n 0 7035.9375n 0 7036.9375n 1 7524.2188n 1 7525.2188n 0 8012.5000n 0 8013.5000n 1 8500.7812n 1 8501.7812n 0 11507.6250n 0 11508.6250n 1)
vreset_logic reset_logic 0 pwl(0.0000n 1 50.0000n 1 51.0000n 0)

.param stop_ns=12652.2656
