* control: input latches, clock buffers, self-timed read and write release

.subckt control_inv A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends control_inv

.subckt control_inv2 A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends control_inv2

* low-trip inverter: output rises only once the input is near ground
.subckt control_lowtrip A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMp Y A VDD VDD sg13_lv_pmos w=0.15u l=0.4u
.ends control_lowtrip

.subckt control_nand2 A B Y VDD VSS
XMn1 Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMn2 n1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMp1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMp2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends control_nand2

.subckt control_nor2 A B Y VDD VSS
XMp1 Y A n1 VDD sg13_lv_pmos w=0.6u l=0.13u
XMp2 n1 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMn1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMn2 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends control_nor2

.subckt control_nand3 A B C Y VDD VSS
XMn1 Y A n1 VSS sg13_lv_nmos w=0.4u l=0.13u
XMn2 n1 B n2 VSS sg13_lv_nmos w=0.4u l=0.13u
XMn3 n2 C VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMp1 Y A VDD VDD sg13_lv_pmos w=0.25u l=0.13u
XMp2 Y B VDD VDD sg13_lv_pmos w=0.25u l=0.13u
XMp3 Y C VDD VDD sg13_lv_pmos w=0.25u l=0.13u
.ends control_nand3

.subckt control_nor3 A B C Y VDD VSS
XMp1 Y A n1 VDD sg13_lv_pmos w=0.4u l=0.13u
XMp2 n1 B n2 VDD sg13_lv_pmos w=0.4u l=0.13u
XMp3 n2 C VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMn1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn2 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMn3 Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends control_nor3

* Y = not ((A and B) or C or D)
.subckt control_aoi211 A B C D Y VDD VSS
XMn1 Y A n1 VSS sg13_lv_nmos w=0.4u l=0.13u
XMn2 n1 B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMn3 Y C VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMn4 Y D VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMp1 n2 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMp2 n2 B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMp3 n3 C n2 VDD sg13_lv_pmos w=0.45u l=0.13u
XMp4 Y D n3 VDD sg13_lv_pmos w=0.45u l=0.13u
.ends control_aoi211

* data latch gate: G = not (CLK or X), high in the low phase of a write once X is low
.subckt control_dgate CLK X G VDD VSS
XMn1 G CLK VSS VSS sg13_lv_nmos w=2.2u l=0.13u $ the closing edge: 16 latches and 17 fF of wire along the array, about 37 fF
XMn2 G X VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ X moves only in the low phase
XMp1 G X n1 VDD sg13_lv_pmos w=1.2u l=0.13u $ opening edge, in the low phase: no hurry
XMp2 n1 CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ as XMp1
.ends control_dgate

* data latch gate complement: the PMOS pass devices and the feedback, close right after G
.subckt control_dgateb A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ opening edge only
XMp Y A VDD VDD sg13_lv_pmos w=3.0u l=0.13u $ the closing edge: about 37 fF with the wire, right after G
.ends control_dgateb

* transparent while G is high
.subckt control_latch D G GB Q QB VDD VSS
* input gate
XMn1 D G x VSS sg13_lv_nmos w=0.15u l=0.13u
XMp1 D GB x VDD sg13_lv_pmos w=0.15u l=0.13u
* store
XMn2 QB x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMp2 QB x VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* clocked feedback
XMn3 fb QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMp3 fb QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMn4 fb GB x VSS sg13_lv_nmos w=0.15u l=0.13u
XMp4 fb G x VDD sg13_lv_pmos w=0.15u l=0.13u
* output
XMn5 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMp5 Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends control_latch

* write wordline replica: the decoder's predecoder, row gate and driver
.subckt control_wwl_replica WR_EN WWLR VDD VSS
* predecoder
XMn1 pre WR_EN n1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMn2 n1 VDD n2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMn3 n2 VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMp1 pre WR_EN VDD VDD sg13_lv_pmos w=0.25u l=0.13u
XMp2 pre VDD VDD VDD sg13_lv_pmos w=0.25u l=0.13u
XMp3 pre VDD VDD VDD sg13_lv_pmos w=0.25u l=0.13u
* row gate
XMp4 sel pre n3 VDD sg13_lv_pmos w=0.5u l=0.13u
XMp5 n3 VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMn4 sel pre VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMn5 sel VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* driver
XMn6 n4 sel VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XMp6 n4 sel VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMn7 WWLR n4 VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMp7 WWLR n4 VDD VDD sg13_lv_pmos w=1.4u l=0.13u
.ends control_wwl_replica

* load of one write wordline: 34 access gates and the wire
* The wire is two gate capacitors, one of each type, so that the load stays
* near 32 fF over the whole swing: the extracted write wordline of the drawn
* array (layout/array.py) and its 0.3 fF run from the driver.
.subckt control_wwl_load WWLR VDD VSS
XMa1 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa2 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa3 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa4 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa5 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa6 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa7 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa8 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa9 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa10 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa11 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa12 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa13 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa14 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa15 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa16 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa17 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa18 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa19 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa20 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa21 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa22 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa23 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa24 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa25 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa26 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa27 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa28 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa29 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa30 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa31 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa32 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa33 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMa34 VSS WWLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMwn VSS WWLR VSS VSS sg13_lv_nmos w=4.4u l=0.35u $ with its twin, 32 fF from 0 to 1.2 V at tt (7.2 fF at 1.0u)
XMwp VDD WWLR VDD VDD sg13_lv_pmos w=4.4u l=0.35u
.ends control_wwl_load

* The 16 data latches are control_data below, which the core places beside this block
* on the two gate lines DGATE and DGATEB.
.subckt control CLK RE WE A0 A1 A2 A3
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_N LAT_EN LAT_ENB VDD VSS

* CLK goes straight to the first gate of each path, six gate inputs in all,
* so that the latches close within the 0.5 ns hold time at 0.9 V.

* latch window: closed from the rising edge until the read and the write release are over
xopen CLK RD_EN wd_late open VDD VSS control_nor3
xopenb open openb VDD VSS control_inv2
* The data latches only open for a write, so that a read never toggles them. Their gate is one gate from CLK:
* a data latch whose input falls after the edge is held by its NMOS pass device until that gate is low, and
* three gates (latch window, NAND with WE, inverter) took longer than the 0.5 ns hold time at ss 0.9 V
* (doc/failures/control-data-latch-hold.rst).
xidle RD_EN wd_late idle VDD VSS control_nor2
xdwait idle WE dwait VDD VSS control_nand2
xdgate CLK dwait DGATE VDD VSS control_dgate
xdgatei DGATE DGATEB VDD VSS control_dgateb

* address and command latches
xla0 A0 open openb AL0 al0b VDD VSS control_latch
xla1 A1 open openb AL1 al1b VDD VSS control_latch
xla2 A2 open openb AL2 al2b VDD VSS control_latch
xla3 A3 open openb AL3 al3b VDD VSS control_latch
xlre RE open openb re_q re_qb VDD VSS control_latch
xlwe WE open openb we_q we_qb VDD VSS control_latch

* read enable: write wins, ended by the strobe
xread re_q we_qb readb VDD VSS control_nand2
xreadi readb read VDD VSS control_inv
xrd CLK read sdb rdb VDD VSS control_nand3
* 4 predecoder gates and the wire
XMrdn RD_EN rdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrdp RD_EN rdb VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* write enable
xwr CLK we_q wrb VDD VSS control_nand2
* 4 predecoder gates, the replica and the wire
XMwrn WR_EN wrb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMwrp WR_EN wrb VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* write driver enable: held until the replica wordline is low
xwwl WR_EN wwlr VDD VSS control_wwl_replica
xwwlload wwlr VDD VSS control_wwl_load
xwwldet wwlr wwl_low VDD VSS control_lowtrip
xwdpre wrb wwl_low wd_pre VDD VSS control_nand2
XMwdbn wd_preb wd_pre VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMwdbp wd_preb wd_pre VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* 16 write drivers, about 90 fF, and 17 fF of wire along the array; up before the wordline
XMwdn WD_EN wd_preb VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMwdp WD_EN wd_preb VDD VDD sg13_lv_pmos w=3.0u l=0.13u
* driver release margin
xwdl1 WD_EN wd_late_b VDD VSS control_inv
xwdl2 wd_late_b wd_late VDD VSS control_inv

* precharge: off from the rising edge of a read until RD_EN has ended and the output latches are closed
xpchg CLK read RD_EN LAT_EN pchg VDD VSS control_aoi211
* 33 precharge gates, about 30 fF, and 17 fF of wire along the array
XMpcn PCHG_N pchg VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMpcp PCHG_N pchg VDD VDD sg13_lv_pmos w=1.2u l=0.13u
* replica column precharge, as in a real column (cells/precharge.sp), so that its drain adds the same load
XMrpc RBLR PCHG_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* replica column detector and strobe delay
* The margin over slow columns under mismatch is the replica's slower stack (cells/replica.sp) and this delay,
* four inverters after the detector. The 200-sample runs of column_mc judge it, with the miss and hit margins
* held to 100 mV (doc/failures/column-read-margin.rst).
xdet RBLR det VDD VSS control_inv2
xsd1 det sd1 VDD VSS control_inv
xsd2 sd1 sd2 VDD VSS control_inv
xsd3 sd2 sd3 VDD VSS control_inv
xsd4 sd3 sd VDD VSS control_inv
xsdb sd sdb VDD VSS control_inv

* output latches: open from the strobe to the falling edge
* The sense outputs hold still until the precharge, so the latches need no
* short window of their own, and a delay chain for one would cost more charge
* than the rest of the strobe path.
xlat sd CLK lat_b VDD VSS control_nand2
xlati lat_b lat VDD VSS control_inv
* 16 output latches, about 20 fF, and 17 fF of wire along the array
* Only the opening edges are timed, so the closing devices are small.
XMlen LAT_EN lat_b VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMlep LAT_EN lat_b VDD VDD sg13_lv_pmos w=0.9u l=0.13u
* 16 output latches, about 30 fF, and 17 fF of wire along the array
XMlbn LAT_ENB lat VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMlbp LAT_ENB lat VDD VDD sg13_lv_pmos w=0.4u l=0.13u
.ends control

* data latches: transparent while DGATE is high, in the low phase of a write
.subckt control_data DGATE DGATEB
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ VDD VSS
xld0 DIN0 DGATE DGATEB DL0 dl0b VDD VSS control_latch
xld1 DIN1 DGATE DGATEB DL1 dl1b VDD VSS control_latch
xld2 DIN2 DGATE DGATEB DL2 dl2b VDD VSS control_latch
xld3 DIN3 DGATE DGATEB DL3 dl3b VDD VSS control_latch
xld4 DIN4 DGATE DGATEB DL4 dl4b VDD VSS control_latch
xld5 DIN5 DGATE DGATEB DL5 dl5b VDD VSS control_latch
xld6 DIN6 DGATE DGATEB DL6 dl6b VDD VSS control_latch
xld7 DIN7 DGATE DGATEB DL7 dl7b VDD VSS control_latch
xld8 DIN8 DGATE DGATEB DL8 dl8b VDD VSS control_latch
xld9 DIN9 DGATE DGATEB DL9 dl9b VDD VSS control_latch
xld10 DIN10 DGATE DGATEB DL10 dl10b VDD VSS control_latch
xld11 DIN11 DGATE DGATEB DL11 dl11b VDD VSS control_latch
xld12 DIN12 DGATE DGATEB DL12 dl12b VDD VSS control_latch
xld13 DIN13 DGATE DGATEB DL13 dl13b VDD VSS control_latch
xld14 DIN14 DGATE DGATEB DL14 dl14b VDD VSS control_latch
xld15 DIN15 DGATE DGATEB DL15 dl15b VDD VSS control_latch
.ends control_data
