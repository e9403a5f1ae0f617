Replica bitline lighter than the read bitlines in the drawn array
==================================================================

The first drawing of the array put nothing on Metal2 beside the replica column's bitline RBLR but the VDDC strap
of the replica stacks on one side. A real read bitline has a line at 0.29 um on each side (RBL0 between PL and
BL), and most of its wire load is that coupling. In the extraction RBLR came out at 15.46 fF against 19.88 to
19.92 fF for RBL0 and RBL1, so the strobe fired earlier against the read bitlines' fall than on the estimated
loads, where every column line had 18.6 fF.

column_mc on that extraction (command bench, 10 samples at ss) gave a least miss margin of 99.0 mV, under the
100 mV row, against 187.7 mV for the same seeds on the estimated loads. Adding the missing 4.42 fF to RBLR by
hand brought the same sample back to 165.6 mV.

Fix: the replica column carries a VSS line on Metal2 where a real column has BL, tied to the VSS rails at every
other row boundary, so RBLR has the same neighbours at the same spaces as a read bitline. Its extracted load is
now 20.42 fF against 19.88 to 19.92 fF, slightly heavier, which delays the strobe a little and errs on the side
of the miss margin.
