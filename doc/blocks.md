# Blocks and their ports

Every leaf cell is an xschem schematic `cells/NAME.sch` with its symbol `cells/NAME.sym`.
The symbol fixes the port order, which the SPICE levels in `spice/` and the benches use.
The levels above the leaves (slicer, demux2, div2, rx_slice) are hand-written SPICE.

thr_dac draws its current cell once, as thr_dac_cell, and places it as the bus XU[14:0]
of 16 units and as XB3 to XB0 of 8, 4, 2 and 1 units. The schematic names the symbol
`cells/thr_dac_cell.sym`, which xschem finds only when it runs from the project root, as
make runs it. Both cells are listed in signoff's library, so that a bench can reach the
sub-cell.

## Supplies and shared lines

| Net | Level | Meaning |
|---|---|---|
| vcc | 2.5 V ±5% | HBT supply, `{vdd}` in decks |
| vdd | 1.2 V ±5% | CMOS supply, `{vdd_cmos}` in decks |
| gnd | 0 | |
| vtail | about 0.56 V | gate line of every tail; one unit tail is `sg13_lv_nmos w=4u l=0.5u ng=1` at 100 µA with at least 0.3 V across it, and a tail of N units is that device with `m=N` |
| ctap | vcc − 0.6 V | centre-tap reference for rx_term and clk_rx |
| idac0..2 | 320 µA | reference current that bias sources into each thr_dac |

## Signal levels

We use two CML levels. A data-level (DL) pair hangs from rppd loads to vcc, so its high
side sits at vcc and each side swings 250 to 350 mV. A clock-level (CL) pair is a DL pair
moved down by one emitter follower (about 0.85 V at 100 °C and 0.94 V at 0 °C). Data pairs
take DL at their bases and clock pairs take CL, which keeps every clock pair out of
saturation at 2.375 V and 0 °C with at least 0.3 V left for the tail.

Static controls are 1.2 V CMOS. Controls that switch devices at pad or emitter potential
pass through lvl_up and arrive as 2.5 V levels (suffix `_hv`).

## Leaf cells

| Cell | Ports, in order | Parameters | Notes |
|---|---|---|---|
| rx_term | rxp rxn ctap trim_hv trim_hvb vcc gnd | | 2 × 44 Ω rsil to a cmim-decoupled centre tap driven from ctap; the trim switch shorts rxp to rxn while trim_hv is high (trim_hvb is its complement) |
| ctle | inp inn outp outn code1_hv code0_hv vtail vcc gnd | | input common mode is ctap; outputs DL at vcc − 0.4 V |
| thr_adder | inp inn refp refn outp outn vtail vcc gnd | | output crosses zero where inp − inn = refp − refn; outputs at vcc − 0.2 V |
| thr_dac | u0 .. u14 b0 .. b3 refp refn idac vcc vdd gnd | | refp − refn = (code − 127.5) · 2.41 mV, where code = 16 · (number of u lines high) + b and b0 is the LSB. Every high line raises the threshold. The lines are 1.2 V static CMOS from thr_decode |
| thr_dac_cell | line refp refn vcas idac vdd gnd | units | one current cell of thr_dac, which steers units × about 7.9 µA to refn while line is high and to refp otherwise. It is placed only in thr_dac |
| slicer_ff | dp dn ckp ckn qp qn vtail vcc gnd | | ckp/ckn are DL from clk_rx; decides on the rising edge of ckp − ckn; output DL |
| cml_latch | dp dn ckp ckn qp qn qfp qfn vtail vcc gnd | nt, nef | transparent while ckp > ckn; d and q DL, ck and qf CL; tail nt × 100 µA, each follower nef × 100 µA |
| cml_latch_bare | dp dn ckp ckn qp qn vtail vcc gnd | nt | cml_latch without its followers, for a latch whose next stage takes q directly |
| clk_rx | ckp ckn ctap ckdp ckdn cklp ckln vtail vcc gnd | | ckd DL and ckl CL, both in phase with the pad clock |
| cml2cmos | inp inn out vtail vcc vdd gnd | | out is vdd while inp > inn |
| ck4_drv | inp inn ck4 vtail vcc vdd gnd | | DL in, ck4 is vdd while inp > inn |
| bias | vtail ctap idac0 idac1 idac2 vcc vdd gnd | | bandgap with start-up |
| lvl_up | in out outb vcc vdd gnd | | in at 1.2 V, out and outb at 0 or vcc |

## SPICE levels

| Cell | Ports, in order | Contents |
|---|---|---|
| slicer | inp inn ckp ckn qp qn u0 .. u14 b0 .. b3 idac vtail vcc vdd gnd | thr_dac, thr_adder, slicer_ff |
| demux2 | dp dn ckp ckn ap an bp bn vtail vcc gnd | five cml_latch_bare; a is the master-slave-master output and carries the earlier symbol of each pair, b the master-slave output |
| div2 | ckp ckn qp qn qfp qfn vtail vcc gnd | a cml_latch_bare master and a cml_latch slave in a loop with inversion, no reset; qf comes from the slave's followers |
| rx_slice | rxp rxn ckp ckn out0 .. out11 ck4 dac0_u0 .. dac0_u14 dac0_b0 .. dac0_b3 dac1_u0 .. dac1_u14 dac1_b0 .. dac1_b3 dac2_u0 .. dac2_u14 dac2_b0 .. dac2_b3 ctle_code0 ctle_code1 trim_short vcc vdd gnd | the slice |

## Clocking

The slicer outputs change just after each rising 16 GHz edge. The first div2 is clocked by
the inverted CL clock of clk_rx, so its 8 GHz edges fall in the middle of the slicer's
output bits, and the second div2 is clocked by the inverted 8 GHz clock for the same
reason. The level-two outputs of slicer s drive out[4s] to out[4s+3] in time order:
L2 of A master-slave-master, L2 of B master-slave-master, L2 of A master-slave and L2 of B
master-slave. ck4 comes from the second div2 through ck4_drv, so that the lines change
after its rising edge and the deserialiser samples them on its falling edge.
