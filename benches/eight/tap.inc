* ----------------------------------------------------------------------------
* tap.inc  eight-channel tap under a four-channel bench
* ----------------------------------------------------------------------------
* The decks in this folder that are links to the four-channel decks include
* this file in place of benches/tap.inc. They drive nodes 0 to 3 and select
* among channels 0 to 3, as for four channels. Nodes 4 to 7 sit at the
* rails, two at vdd (ramped with it) and two at 0 V, as a host's unobserved
* nodes may, and sel2 stays low.

.include top.inc

* unobserved nodes and the upper select bit
vsrc4   src4  0     pwl(0 0 1u {vdd})
vsrc5   src5  0     0
vsrc6   src6  0     pwl(0 0 1u {vdd})
vsrc7   src7  0     0
vsel2   sel2_src 0  0
