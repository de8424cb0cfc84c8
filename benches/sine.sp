* IDAC6 sine: SFDR and supply current over 256 codes of a full-scale sine at 20 MS/s
* Typed out by benches/sine_deck.py.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2

* SUPPLIES AND REFERENCE
* The IREF clamps are those of the static bench, which hold the first operating point
* where the pin belongs.
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref vss 1u
Dlow vss iref clamp
Dhigh iref vdd clamp
.model clamp d is=1e-18

* CODES
* 256 codes of 13 sine cycles at 20 MS/s, after 20 lead-in samples of the record's
* last codes. Every change of a bit ramps over 100 ps from the start of its sample.
* Every edge disturbs VBP and VBC, which settle over a few 0.25 us time constants to a
* periodic state unlike a held code's operating point. The lead-in gives them that
* time, and its last edge is the record's wrap from its last code to its first.
Vd0 d0 0 pwl (0n 0 150n 0 150.1n {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0
+ 650n 0 650.1n {vdd} 700n {vdd} 700.1n 0 800n 0 800.1n {vdd} 850n {vdd} 850.1n 0 900n 0 900.1n
+ {vdd} 950n {vdd} 950.1n 0 1050n 0 1050.1n {vdd} 1100n {vdd} 1100.1n 0 1150n 0 1150.1n {vdd} 1200n
+ {vdd} 1200.1n 0 1250n 0 1250.1n {vdd} 1350n {vdd} 1350.1n 0 1400n 0 1400.1n {vdd} 1450n {vdd}
+ 1450.1n 0 1650n 0 1650.1n {vdd} 1750n {vdd} 1750.1n 0 1900n 0 1900.1n {vdd} 2050n {vdd} 2050.1n 0
+ 2100n 0 2100.1n {vdd} 2200n {vdd} 2200.1n 0 2250n 0 2250.1n {vdd} 2300n {vdd} 2300.1n 0 2450n 0
+ 2450.1n {vdd} 2700n {vdd} 2700.1n 0 3050n 0 3050.1n {vdd} 3150n {vdd} 3150.1n 0 3200n 0 3200.1n
+ {vdd} 3250n {vdd} 3250.1n 0 3300n 0 3300.1n {vdd} 3350n {vdd} 3350.1n 0 3550n 0 3550.1n {vdd}
+ 3650n {vdd} 3650.1n 0 3750n 0 3750.1n {vdd} 3850n {vdd} 3850.1n 0 3900n 0 3900.1n {vdd} 4050n
+ {vdd} 4050.1n 0 4100n 0 4100.1n {vdd} 4350n {vdd} 4350.1n 0 4400n 0 4400.1n {vdd} 4550n {vdd}
+ 4550.1n 0 4600n 0 4600.1n {vdd} 4700n {vdd} 4700.1n 0 4800n 0 4800.1n {vdd} 4900n {vdd} 4900.1n 0
+ 5100n 0 5100.1n {vdd} 5150n {vdd} 5150.1n 0 5200n 0 5200.1n {vdd} 5250n {vdd} 5250.1n 0 5300n 0
+ 5300.1n {vdd} 5400n {vdd} 5400.1n 0 5750n 0 5750.1n {vdd} 6000n {vdd} 6000.1n 0 6150n 0 6150.1n
+ {vdd} 6200n {vdd} 6200.1n 0 6250n 0 6250.1n {vdd} 6350n {vdd} 6350.1n 0 6400n 0 6400.1n {vdd}
+ 6550n {vdd} 6550.1n 0 6700n 0 6700.1n {vdd} 6800n {vdd} 6800.1n 0 7000n 0 7000.1n {vdd} 7050n
+ {vdd} 7050.1n 0 7100n 0 7100.1n {vdd} 7200n {vdd} 7200.1n 0 7250n 0 7250.1n {vdd} 7300n {vdd}
+ 7300.1n 0 7350n 0 7350.1n {vdd} 7400n {vdd} 7400.1n 0 7500n 0 7500.1n {vdd} 7550n {vdd} 7550.1n 0
+ 7600n 0 7600.1n {vdd} 7650n {vdd} 7650.1n 0 7750n 0 7750.1n {vdd} 7800n {vdd} 7800.1n 0 7850n 0
+ 7850.1n {vdd} 8050n {vdd} 8050.1n 0 8150n 0 8150.1n {vdd} 8300n {vdd} 8300.1n 0 8450n 0 8450.1n
+ {vdd} 8500n {vdd} 8500.1n 0 8600n 0 8600.1n {vdd} 8650n {vdd} 8650.1n 0 8700n 0 8700.1n {vdd}
+ 8850n {vdd} 8850.1n 0 9100n 0 9100.1n {vdd} 9450n {vdd} 9450.1n 0 9550n 0 9550.1n {vdd} 9600n
+ {vdd} 9600.1n 0 9650n 0 9650.1n {vdd} 9700n {vdd} 9700.1n 0 9750n 0 9750.1n {vdd} 9950n {vdd}
+ 9950.1n 0 10050n 0 10050.1n {vdd} 10150n {vdd} 10150.1n 0 10250n 0 10250.1n {vdd} 10300n {vdd}
+ 10300.1n 0 10450n 0 10450.1n {vdd} 10500n {vdd} 10500.1n 0 10750n 0 10750.1n {vdd} 10800n {vdd}
+ 10800.1n 0 10950n 0 10950.1n {vdd} 11000n {vdd} 11000.1n 0 11100n 0 11100.1n {vdd} 11200n {vdd}
+ 11200.1n 0 11300n 0 11300.1n {vdd} 11500n {vdd} 11500.1n 0 11550n 0 11550.1n {vdd} 11600n {vdd}
+ 11600.1n 0 11650n 0 11650.1n {vdd} 11700n {vdd} 11700.1n 0 11800n 0 11800.1n {vdd} 12150n {vdd}
+ 12150.1n 0 12400n 0 12400.1n {vdd} 12550n {vdd} 12550.1n 0 12600n 0 12600.1n {vdd} 12650n {vdd}
+ 12650.1n 0 12750n 0 12750.1n {vdd} 12800n {vdd} 12800.1n 0 12950n 0 12950.1n {vdd} 13100n {vdd}
+ 13100.1n 0 13200n 0 13200.1n {vdd} 13400n {vdd} 13400.1n 0 13450n 0 13450.1n {vdd} 13500n {vdd}
+ 13500.1n 0 13600n 0 13600.1n {vdd} 13650n {vdd} 13650.1n 0 13700n 0 13700.1n {vdd} 13750n {vdd}
+ 13750.1n 0)
Vd1 d1 0 pwl (0n 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0
+ 250n 0 250.1n {vdd} 500n {vdd} 500.1n 0 550n 0 550.1n {vdd} 750n {vdd} 750.1n 0 850n 0 850.1n
+ {vdd} 900n {vdd} 900.1n 0 950n 0 950.1n {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd} 1150n
+ {vdd} 1150.1n 0 1200n 0 1200.1n {vdd} 1300n {vdd} 1300.1n 0 1500n 0 1500.1n {vdd} 1550n {vdd}
+ 1550.1n 0 1800n 0 1800.1n {vdd} 1850n {vdd} 1850.1n 0 1900n 0 1900.1n {vdd} 1950n {vdd} 1950.1n 0
+ 2000n 0 2000.1n {vdd} 2050n {vdd} 2050.1n 0 2150n 0 2150.1n {vdd} 2300n {vdd} 2300.1n 0 2350n 0
+ 2350.1n {vdd} 2450n {vdd} 2450.1n 0 2500n 0 2500.1n {vdd} 2550n {vdd} 2550.1n 0 2650n 0 2650.1n
+ {vdd} 2700n {vdd} 2700.1n 0 2850n 0 2850.1n {vdd} 2950n {vdd} 2950.1n 0 3000n 0 3000.1n {vdd}
+ 3150n {vdd} 3150.1n 0 3200n 0 3200.1n {vdd} 3350n {vdd} 3350.1n 0 3450n 0 3450.1n {vdd} 3500n
+ {vdd} 3500.1n 0 3550n 0 3550.1n {vdd} 3700n {vdd} 3700.1n 0 3950n 0 3950.1n {vdd} 4000n {vdd}
+ 4000.1n 0 4050n 0 4050.1n {vdd} 4100n {vdd} 4100.1n 0 4200n 0 4200.1n {vdd} 4250n {vdd} 4250.1n 0
+ 4350n 0 4350.1n {vdd} 4400n {vdd} 4400.1n 0 4450n 0 4450.1n {vdd} 4500n {vdd} 4500.1n 0 4750n 0
+ 4750.1n {vdd} 4900n {vdd} 4900.1n 0 4950n 0 4950.1n {vdd} 5000n {vdd} 5000.1n 0 5100n 0 5100.1n
+ {vdd} 5250n {vdd} 5250.1n 0 5300n 0 5300.1n {vdd} 5450n {vdd} 5450.1n 0 5500n 0 5500.1n {vdd}
+ 5600n {vdd} 5600.1n 0 5750n 0 5750.1n {vdd} 5800n {vdd} 5800.1n 0 5900n 0 5900.1n {vdd} 5950n
+ {vdd} 5950.1n 0 6000n 0 6000.1n {vdd} 6100n {vdd} 6100.1n 0 6150n 0 6150.1n {vdd} 6300n {vdd}
+ 6300.1n 0 6400n 0 6400.1n {vdd} 6450n {vdd} 6450.1n 0 6500n 0 6500.1n {vdd} 6550n {vdd} 6550.1n 0
+ 6600n 0 6600.1n {vdd} 6650n {vdd} 6650.1n 0 6900n 0 6900.1n {vdd} 6950n {vdd} 6950.1n 0 7150n 0
+ 7150.1n {vdd} 7250n {vdd} 7250.1n 0 7300n 0 7300.1n {vdd} 7350n {vdd} 7350.1n 0 7450n 0 7450.1n
+ {vdd} 7500n {vdd} 7500.1n 0 7550n 0 7550.1n {vdd} 7600n {vdd} 7600.1n 0 7700n 0 7700.1n {vdd}
+ 7900n {vdd} 7900.1n 0 7950n 0 7950.1n {vdd} 8200n {vdd} 8200.1n 0 8250n 0 8250.1n {vdd} 8300n
+ {vdd} 8300.1n 0 8350n 0 8350.1n {vdd} 8400n {vdd} 8400.1n 0 8450n 0 8450.1n {vdd} 8550n {vdd}
+ 8550.1n 0 8700n 0 8700.1n {vdd} 8750n {vdd} 8750.1n 0 8850n 0 8850.1n {vdd} 8900n {vdd} 8900.1n 0
+ 8950n 0 8950.1n {vdd} 9050n {vdd} 9050.1n 0 9100n 0 9100.1n {vdd} 9250n {vdd} 9250.1n 0 9350n 0
+ 9350.1n {vdd} 9400n {vdd} 9400.1n 0 9550n 0 9550.1n {vdd} 9600n {vdd} 9600.1n 0 9750n 0 9750.1n
+ {vdd} 9850n {vdd} 9850.1n 0 9900n 0 9900.1n {vdd} 9950n {vdd} 9950.1n 0 10100n 0 10100.1n {vdd}
+ 10350n {vdd} 10350.1n 0 10400n 0 10400.1n {vdd} 10450n {vdd} 10450.1n 0 10500n 0 10500.1n {vdd}
+ 10600n {vdd} 10600.1n 0 10650n 0 10650.1n {vdd} 10750n {vdd} 10750.1n 0 10800n 0 10800.1n {vdd}
+ 10850n {vdd} 10850.1n 0 10900n 0 10900.1n {vdd} 11150n {vdd} 11150.1n 0 11300n 0 11300.1n {vdd}
+ 11350n {vdd} 11350.1n 0 11400n 0 11400.1n {vdd} 11500n {vdd} 11500.1n 0 11650n 0 11650.1n {vdd}
+ 11700n {vdd} 11700.1n 0 11850n 0 11850.1n {vdd} 11900n {vdd} 11900.1n 0 12000n 0 12000.1n {vdd}
+ 12150n {vdd} 12150.1n 0 12200n 0 12200.1n {vdd} 12300n {vdd} 12300.1n 0 12350n 0 12350.1n {vdd}
+ 12400n {vdd} 12400.1n 0 12500n 0 12500.1n {vdd} 12550n {vdd} 12550.1n 0 12700n 0 12700.1n {vdd}
+ 12800n {vdd} 12800.1n 0 12850n 0 12850.1n {vdd} 12900n {vdd} 12900.1n 0 12950n 0 12950.1n {vdd}
+ 13000n {vdd} 13000.1n 0 13050n 0 13050.1n {vdd} 13300n {vdd} 13300.1n 0 13350n 0 13350.1n {vdd}
+ 13550n {vdd} 13550.1n 0 13650n 0 13650.1n {vdd} 13700n {vdd} 13700.1n 0 13750n 0 13750.1n {vdd})
Vd2 d2 0 pwl (0n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd} 350n {vdd} 350.1n 0 550n 0 550.1n
+ {vdd} 700n {vdd} 700.1n 0 850n 0 850.1n {vdd} 1000n {vdd} 1000.1n 0 1200n 0 1200.1n {vdd} 1350n
+ {vdd} 1350.1n 0 1500n 0 1500.1n {vdd} 1700n {vdd} 1700.1n 0 1900n 0 1900.1n {vdd} 1950n {vdd}
+ 1950.1n 0 2050n 0 2050.1n {vdd} 2150n {vdd} 2150.1n 0 2200n 0 2200.1n {vdd} 2500n {vdd} 2500.1n 0
+ 2800n 0 2800.1n {vdd} 2850n {vdd} 2850.1n 0 2950n 0 2950.1n {vdd} 3300n {vdd} 3300.1n 0 3350n 0
+ 3350.1n {vdd} 3450n {vdd} 3450.1n 0 3550n 0 3550.1n {vdd} 3650n {vdd} 3650.1n 0 3800n 0 3800.1n
+ {vdd} 4000n {vdd} 4000.1n 0 4150n 0 4150.1n {vdd} 4300n {vdd} 4300.1n 0 4450n 0 4450.1n {vdd}
+ 4650n {vdd} 4650.1n 0 4800n 0 4800.1n {vdd} 4900n {vdd} 4900.1n 0 5000n 0 5000.1n {vdd} 5100n
+ {vdd} 5100.1n 0 5150n 0 5150.1n {vdd} 5500n {vdd} 5500.1n 0 5600n 0 5600.1n {vdd} 5650n {vdd}
+ 5650.1n 0 5950n 0 5950.1n {vdd} 6250n {vdd} 6250.1n 0 6300n 0 6300.1n {vdd} 6400n {vdd} 6400.1n 0
+ 6500n 0 6500.1n {vdd} 6550n {vdd} 6550.1n 0 6750n 0 6750.1n {vdd} 6950n {vdd} 6950.1n 0 7100n 0
+ 7100.1n {vdd} 7250n {vdd} 7250.1n 0 7450n 0 7450.1n {vdd} 7600n {vdd} 7600.1n 0 7750n 0 7750.1n
+ {vdd} 7900n {vdd} 7900.1n 0 8100n 0 8100.1n {vdd} 8300n {vdd} 8300.1n 0 8350n 0 8350.1n {vdd}
+ 8450n {vdd} 8450.1n 0 8550n 0 8550.1n {vdd} 8600n {vdd} 8600.1n 0 8900n 0 8900.1n {vdd} 9200n
+ {vdd} 9200.1n 0 9250n 0 9250.1n {vdd} 9350n {vdd} 9350.1n 0 9700n 0 9700.1n {vdd} 9750n {vdd}
+ 9750.1n 0 9850n 0 9850.1n {vdd} 9950n {vdd} 9950.1n 0 10050n 0 10050.1n {vdd} 10200n {vdd}
+ 10200.1n 0 10400n 0 10400.1n {vdd} 10550n {vdd} 10550.1n 0 10700n 0 10700.1n {vdd} 10850n {vdd}
+ 10850.1n 0 11050n 0 11050.1n {vdd} 11200n {vdd} 11200.1n 0 11300n 0 11300.1n {vdd} 11400n {vdd}
+ 11400.1n 0 11500n 0 11500.1n {vdd} 11550n {vdd} 11550.1n 0 11900n 0 11900.1n {vdd} 12000n {vdd}
+ 12000.1n 0 12050n 0 12050.1n {vdd} 12350n {vdd} 12350.1n 0 12650n 0 12650.1n {vdd} 12700n {vdd}
+ 12700.1n 0 12800n 0 12800.1n {vdd} 12900n {vdd} 12900.1n 0 12950n 0 12950.1n {vdd} 13150n {vdd}
+ 13150.1n 0 13350n 0 13350.1n {vdd} 13500n {vdd} 13500.1n 0 13650n 0 13650.1n {vdd})
Vd3 d3 0 pwl (0n {vdd} 50n {vdd} 50.1n 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 450n 0 450.1n {vdd}
+ 500n {vdd} 500.1n 0 600n 0 600.1n {vdd} 650n {vdd} 650.1n 0 900n 0 900.1n {vdd} 950n {vdd} 950.1n
+ 0 1050n 0 1050.1n {vdd} 1100n {vdd} 1100.1n 0 1150n 0 1150.1n {vdd} 1400n {vdd} 1400.1n 0 1450n 0
+ 1450.1n {vdd} 1550n {vdd} 1550.1n 0 1600n 0 1600.1n {vdd} 1650n {vdd} 1650.1n 0 1850n 0 1850.1n
+ {vdd} 2000n {vdd} 2000.1n 0 2050n 0 2050.1n {vdd} 2100n {vdd} 2100.1n 0 2150n 0 2150.1n {vdd}
+ 2350n {vdd} 2350.1n 0 2400n 0 2400.1n {vdd} 2450n {vdd} 2450.1n 0 2500n 0 2500.1n {vdd} 2550n
+ {vdd} 2550.1n 0 2600n 0 2600.1n {vdd} 2650n {vdd} 2650.1n 0 2850n 0 2850.1n {vdd} 2900n {vdd}
+ 2900.1n 0 2950n 0 2950.1n {vdd} 3000n {vdd} 3000.1n 0 3050n 0 3050.1n {vdd} 3100n {vdd} 3100.1n 0
+ 3150n 0 3150.1n {vdd} 3350n {vdd} 3350.1n 0 3400n 0 3400.1n {vdd} 3450n {vdd} 3450.1n 0 3500n 0
+ 3500.1n {vdd} 3600n {vdd} 3600.1n 0 3850n 0 3850.1n {vdd} 3900n {vdd} 3900.1n 0 3950n 0 3950.1n
+ {vdd} 4050n {vdd} 4050.1n 0 4100n 0 4100.1n {vdd} 4350n {vdd} 4350.1n 0 4400n 0 4400.1n {vdd}
+ 4500n {vdd} 4500.1n 0 4550n 0 4550.1n {vdd} 4600n {vdd} 4600.1n 0 4850n 0 4850.1n {vdd} 4950n
+ {vdd} 4950.1n 0 5000n 0 5000.1n {vdd} 5050n {vdd} 5050.1n 0 5100n 0 5100.1n {vdd} 5300n {vdd}
+ 5300.1n 0 5350n 0 5350.1n {vdd} 5400n {vdd} 5400.1n 0 5450n 0 5450.1n {vdd} 5500n {vdd} 5500.1n 0
+ 5550n 0 5550.1n {vdd} 5600n {vdd} 5600.1n 0 5800n 0 5800.1n {vdd} 5850n {vdd} 5850.1n 0 5900n 0
+ 5900.1n {vdd} 5950n {vdd} 5950.1n 0 6000n 0 6000.1n {vdd} 6050n {vdd} 6050.1n 0 6100n 0 6100.1n
+ {vdd} 6300n {vdd} 6300.1n 0 6350n 0 6350.1n {vdd} 6400n {vdd} 6400.1n 0 6450n 0 6450.1n {vdd}
+ 6600n {vdd} 6600.1n 0 6800n 0 6800.1n {vdd} 6850n {vdd} 6850.1n 0 6900n 0 6900.1n {vdd} 7000n
+ {vdd} 7000.1n 0 7050n 0 7050.1n {vdd} 7300n {vdd} 7300.1n 0 7350n 0 7350.1n {vdd} 7400n {vdd}
+ 7400.1n 0 7500n 0 7500.1n {vdd} 7550n {vdd} 7550.1n 0 7800n 0 7800.1n {vdd} 7850n {vdd} 7850.1n 0
+ 7950n 0 7950.1n {vdd} 8000n {vdd} 8000.1n 0 8050n 0 8050.1n {vdd} 8250n {vdd} 8250.1n 0 8400n 0
+ 8400.1n {vdd} 8450n {vdd} 8450.1n 0 8500n 0 8500.1n {vdd} 8550n {vdd} 8550.1n 0 8750n 0 8750.1n
+ {vdd} 8800n {vdd} 8800.1n 0 8850n 0 8850.1n {vdd} 8900n {vdd} 8900.1n 0 8950n 0 8950.1n {vdd}
+ 9000n {vdd} 9000.1n 0 9050n 0 9050.1n {vdd} 9250n {vdd} 9250.1n 0 9300n 0 9300.1n {vdd} 9350n
+ {vdd} 9350.1n 0 9400n 0 9400.1n {vdd} 9450n {vdd} 9450.1n 0 9500n 0 9500.1n {vdd} 9550n {vdd}
+ 9550.1n 0 9750n 0 9750.1n {vdd} 9800n {vdd} 9800.1n 0 9850n 0 9850.1n {vdd} 9900n {vdd} 9900.1n 0
+ 10000n 0 10000.1n {vdd} 10250n {vdd} 10250.1n 0 10300n 0 10300.1n {vdd} 10350n {vdd} 10350.1n 0
+ 10450n 0 10450.1n {vdd} 10500n {vdd} 10500.1n 0 10750n 0 10750.1n {vdd} 10800n {vdd} 10800.1n 0
+ 10900n 0 10900.1n {vdd} 10950n {vdd} 10950.1n 0 11000n 0 11000.1n {vdd} 11250n {vdd} 11250.1n 0
+ 11350n 0 11350.1n {vdd} 11400n {vdd} 11400.1n 0 11450n 0 11450.1n {vdd} 11500n {vdd} 11500.1n 0
+ 11700n 0 11700.1n {vdd} 11750n {vdd} 11750.1n 0 11800n 0 11800.1n {vdd} 11850n {vdd} 11850.1n 0
+ 11900n 0 11900.1n {vdd} 11950n {vdd} 11950.1n 0 12000n 0 12000.1n {vdd} 12200n {vdd} 12200.1n 0
+ 12250n 0 12250.1n {vdd} 12300n {vdd} 12300.1n 0 12350n 0 12350.1n {vdd} 12400n {vdd} 12400.1n 0
+ 12450n 0 12450.1n {vdd} 12500n {vdd} 12500.1n 0 12700n 0 12700.1n {vdd} 12750n {vdd} 12750.1n 0
+ 12800n 0 12800.1n {vdd} 12850n {vdd} 12850.1n 0 13000n 0 13000.1n {vdd} 13200n {vdd} 13200.1n 0
+ 13250n 0 13250.1n {vdd} 13300n {vdd} 13300.1n 0 13400n 0 13400.1n {vdd} 13450n {vdd} 13450.1n 0
+ 13700n 0 13700.1n {vdd} 13750n {vdd} 13750.1n 0)
Vd4 d4 0 pwl (0n {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 450n {vdd} 450.1n 0 550n 0 550.1n {vdd}
+ 600n {vdd} 600.1n 0 950n 0 950.1n {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd} 1450n {vdd}
+ 1450.1n 0 1500n 0 1500.1n {vdd} 1600n {vdd} 1600.1n 0 1950n 0 1950.1n {vdd} 2000n {vdd} 2000.1n 0
+ 2100n 0 2100.1n {vdd} 2400n {vdd} 2400.1n 0 2500n 0 2500.1n {vdd} 2600n {vdd} 2600.1n 0 2900n 0
+ 2900.1n {vdd} 3000n {vdd} 3000.1n 0 3100n 0 3100.1n {vdd} 3400n {vdd} 3400.1n 0 3500n 0 3500.1n
+ {vdd} 3550n {vdd} 3550.1n 0 3900n 0 3900.1n {vdd} 4000n {vdd} 4000.1n 0 4050n 0 4050.1n {vdd}
+ 4400n {vdd} 4400.1n 0 4450n 0 4450.1n {vdd} 4550n {vdd} 4550.1n 0 4900n 0 4900.1n {vdd} 4950n
+ {vdd} 4950.1n 0 5050n 0 5050.1n {vdd} 5350n {vdd} 5350.1n 0 5450n 0 5450.1n {vdd} 5550n {vdd}
+ 5550.1n 0 5850n 0 5850.1n {vdd} 5950n {vdd} 5950.1n 0 6050n 0 6050.1n {vdd} 6350n {vdd} 6350.1n 0
+ 6450n 0 6450.1n {vdd} 6500n {vdd} 6500.1n 0 6850n 0 6850.1n {vdd} 6950n {vdd} 6950.1n 0 7000n 0
+ 7000.1n {vdd} 7350n {vdd} 7350.1n 0 7450n 0 7450.1n {vdd} 7500n {vdd} 7500.1n 0 7850n 0 7850.1n
+ {vdd} 7900n {vdd} 7900.1n 0 8000n 0 8000.1n {vdd} 8350n {vdd} 8350.1n 0 8400n 0 8400.1n {vdd}
+ 8500n {vdd} 8500.1n 0 8800n 0 8800.1n {vdd} 8900n {vdd} 8900.1n 0 9000n 0 9000.1n {vdd} 9300n
+ {vdd} 9300.1n 0 9400n 0 9400.1n {vdd} 9500n {vdd} 9500.1n 0 9800n 0 9800.1n {vdd} 9900n {vdd}
+ 9900.1n 0 9950n 0 9950.1n {vdd} 10300n {vdd} 10300.1n 0 10400n 0 10400.1n {vdd} 10450n {vdd}
+ 10450.1n 0 10800n 0 10800.1n {vdd} 10850n {vdd} 10850.1n 0 10950n 0 10950.1n {vdd} 11300n {vdd}
+ 11300.1n 0 11350n 0 11350.1n {vdd} 11450n {vdd} 11450.1n 0 11750n 0 11750.1n {vdd} 11850n {vdd}
+ 11850.1n 0 11950n 0 11950.1n {vdd} 12250n {vdd} 12250.1n 0 12350n 0 12350.1n {vdd} 12450n {vdd}
+ 12450.1n 0 12750n 0 12750.1n {vdd} 12850n {vdd} 12850.1n 0 12900n 0 12900.1n {vdd} 13250n {vdd}
+ 13250.1n 0 13350n 0 13350.1n {vdd} 13400n {vdd} 13400.1n 0 13750n 0 13750.1n {vdd})
Vd5 d5 0 pwl (0n 0 50n 0 50.1n {vdd} 550n {vdd} 550.1n 0 1000n 0 1000.1n {vdd} 1500n {vdd} 1500.1n 0
+ 2000n 0 2000.1n {vdd} 2500n {vdd} 2500.1n 0 3000n 0 3000.1n {vdd} 3500n {vdd} 3500.1n 0 4000n 0
+ 4000.1n {vdd} 4450n {vdd} 4450.1n 0 4950n 0 4950.1n {vdd} 5450n {vdd} 5450.1n 0 5950n 0 5950.1n
+ {vdd} 6450n {vdd} 6450.1n 0 6950n 0 6950.1n {vdd} 7450n {vdd} 7450.1n 0 7900n 0 7900.1n {vdd}
+ 8400n {vdd} 8400.1n 0 8900n 0 8900.1n {vdd} 9400n {vdd} 9400.1n 0 9900n 0 9900.1n {vdd} 10400n
+ {vdd} 10400.1n 0 10850n 0 10850.1n {vdd} 11350n {vdd} 11350.1n 0 11850n 0 11850.1n {vdd} 12350n
+ {vdd} 12350.1n 0 12850n 0 12850.1n {vdd} 13350n {vdd} 13350.1n 0)

* MACRO AND LOADS
xdac vdd vss iref d0 d1 d2 d3 d4 d5 outp outn idac6
Rp outp vss 5k
Cp outp vss 1p
Rn outn vss 5k
Cn outn vss 1p

.control
set num_threads=1
save v(outp) v(outn) i(vdd)
* steps of at most 5 ns, which the post checks. Near the edges ngspice takes 10 to 60 ps.
tran 5n 13800.01n 0 5n
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(outp) v(outn) idd
.endc
.end
