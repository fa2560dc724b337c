* wensquelch squelch: calibration, then 150 mV bursts at four clock phases, 50 mV and 400 mV, each from rest
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp
.include squelch_run.sp
.end
