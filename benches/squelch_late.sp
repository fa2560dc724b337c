* wensquelch squelch with the logic's clock tree delay of the slow corner in co-simulation
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp
.include squelch_run.sp

* The last definition stands, so this one overrides the wrapper's default.
.param logic_tree_delay = 1.4n
.end
