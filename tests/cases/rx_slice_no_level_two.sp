* a slice netlist without its second level, for the sweep bench's cut

.subckt rx_slice rxp rxn ckp ckn
+ out0 ck4 vcc gnd
xs0 rxp rxn ckp ckn s0p s0n vcc gnd slicer
.ends rx_slice
