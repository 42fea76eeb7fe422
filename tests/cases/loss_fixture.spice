* Loss split fixture with a known input power
* One 136.2 um xhigh_po resistor across the pins reads 1.0044 MOhm at tt
* (the merged bleed of tests/python/test_bleed_value.py), so at 1 V a pin
* it takes (2 V)^2 / (2 * 1.0044 MOhm), 1.991 uW, all in the bias term.

.subckt fixture RFP RFN VOUT VSS
XR1 RFP RFN VSS sky130_fd_pr__res_xhigh_po_0p35 L=136.2
.ends fixture
