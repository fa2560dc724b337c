* wensquelch squelch with the logic's clock as late as its tree makes it at the slow corner
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp
.include squelch_run.sp

* The latest search register at ss_n40C_1v60 takes the pin's edge 2.57 ns late (make
* flow on 2026-12-23, extracted layout). The last definition stands, so this one
* overrides the wrapper's default of 0.
.param logic_tree_delay = 2.57n
.end
