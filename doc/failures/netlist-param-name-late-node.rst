Periphery cut off from the bench supply by a late node named vdd
=================================================================

Case. With the array moved to the top level of the access bench, the periphery
(annpred_periphery) first had its supplies after the 129 array lines, so the bench's
node ``vdd`` stood as node 178 of the instance line. The access bench at ss, 0.9 V
gave 6.46 ns against 5.13 ns, with DOUT high at 0.67 V instead of 0.90 V, and the
current of the bench's periphery source ``vcore`` was 0 at the operating point.

Cause. ngspice 45 turns a node that is named like a ``.param`` into the expression
``{vdd}`` when it stands past the 99th node of an instance line, and keeps it as a
node of its own. Every device of the periphery hung from that node, not from
``vdd``. A deck of one resistor shows it: 98 nodes before ``vdd`` draw 0.9 mA from
the source, 99 draw nothing, at the top level and inside a subcircuit alike.
``vdd`` is a ``.param`` of every bench that signoff runs.

Fix. annpred_periphery and annpred_open take their supplies before the array's
lines, so the supply nodes stand near the 50th place. tests/test_bench_netlists.py
fails on any instance line, in the cells or the benches, with a node named like a
``.param`` past its 99th node.

Runs. access at ss, 0.9 V, before the fix (signoff sim, this note's figures; the
initial transient solution in its log lists the node ``{vdd}``); the one-resistor
decks by ngspice -b.
