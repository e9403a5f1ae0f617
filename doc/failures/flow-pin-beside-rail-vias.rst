Predictor flow: a clock pin beside a rail's via stack
=====================================================

Case. The first run of the predictor through the stock flow (rtl/flow, pins on all four edges) left one Metal3
spacing violation between the clk pin and VDD from the detailed router's 3rd iteration to its 26th; the 27th
cleared it. The run ended with no violation, but detailed routing took 86 s of the flow's 108.

Cause. On the ihp-sg13g2 platform each row's Metal1 rail climbs to the TopMetal1 ring at the left and right
edges in a stack of vias 5 um wide, with a Metal3 pad at every row. The pin placer put clk on Metal3 at
y = 38.22 um on the right edge, 0.1 um from the pad of the rail at y = 37.80 um, so its only way in was a jog that
the router found late.

Fix. The pins go on the top and bottom edges only (``PLACE_PINS_ARGS = -exclude left:* -exclude right:*``), where
they run on Metal2 and cross no via stack. The detailed router then ended with no violation after its 4th
iteration (170, 35, 23, 0), in 58 s.
