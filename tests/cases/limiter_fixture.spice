* Limiter fixture with a known power
* The limiter is 10 kOhm across the pins and 1 MOhm from HI to RFN, and
* HI sits at half of RFP.  At 1 V a pin it takes (2 V)^2 / (2 * 10 kOhm)
* plus (1.5 V)^2 / (2 * 1 MOhm), which is 201.125 uW, and its RFP pin
* carries a peak of 0.2 mA.

.subckt rect3_limiter RFP RFN HI
R1 RFP RFN 10k
R2 HI RFN 1meg
.ends rect3_limiter

.subckt rect3 RFP RFN VOUT VSS
R3 RFP hi1 1k
R4 hi1 VSS 1k
VFIX VOUT VSS 1
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XM1 VOUT VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XLIM RFP RFN hi1 rect3_limiter
.ends rect3
