# Booster reference low at ss_cold

With the PMOS half moved to the copy of `vth`, only the NMOS half's 5 uA flows into
`bref`, and a 5 uA sink takes it out. At ss_cold the source into ngate leaves
saturation, because ngate sits 0.15 V under vdd, while the sink does not. `bref`
then sits 62 mV under vdd/2 at ss_cold (22 mV under before, when the PMOS half's
sink starved as well), 22 mV under at tt and 7 mV over at ff_hot.

This moves only the NMOS half's onset, which acts when `sq` falls well under its
rest. It has not been fixed. core_step and offset_corner were run with it.
