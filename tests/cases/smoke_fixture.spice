* Smoke fixture with a known input power
* A 2 kOhm resistor across the pins takes (2 A)^2 / (2 * 2 kOhm), which
* is 1 mW at 1 V a pin.  VOUT is held at 1 V, so the capacitor holds
* 1 V, the gate sees at most A to its source and A + 1 V to its drain,
* and the drain sits 1 V over the source.

.subckt fixture RFP RFN VOUT VSS
R1 RFP RFN 2k
VFIX VOUT VSS 1
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XM1 VOUT RFP VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=0.9
.ends fixture

* Two levels, to check the names that ngspice gives inner nets
.subckt inner A B
XC1 A mid sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2 mid B sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends inner

.subckt nested RFP RFN VOUT VSS
X1 RFP top inner
X2 top VSS inner
R1 RFN VOUT 1k
.ends nested
