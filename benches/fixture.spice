.include benches/fixture_reference.spice

.include benches/fixture_sources.spice

* MACRO
xdut cut ref iref pd trim0 trim1 trim2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vssa gj_tdc

* SEQUENCER INPUT LOADS
* Each q drives the D pin of one flip-flop of the sequencer.
xflop0 q0 vdda vssa flop_input
xflop1 q1 vdda vssa flop_input
xflop2 q2 vdda vssa flop_input
xflop3 q3 vdda vssa flop_input
xflop4 q4 vdda vssa flop_input
xflop5 q5 vdda vssa flop_input
xflop6 q6 vdda vssa flop_input
xflop7 q7 vdda vssa flop_input
xflop8 q8 vdda vssa flop_input
xflop9 q9 vdda vssa flop_input
xflop10 q10 vdda vssa flop_input
xflop11 q11 vdda vssa flop_input
xflop12 q12 vdda vssa flop_input
xflop13 q13 vdda vssa flop_input
xflop14 q14 vdda vssa flop_input
xflop15 q15 vdda vssa flop_input
