# Model release after a large burst

Row model_release compares the model's release with the transistors' after a 150 and
a 400 mV burst. After the booster moved onto the copy of vth it read 2.03 ns at ff_hot
and 1.90 ns at ss_cold: the model releases one clock edge early (CI run of debe265,
extracted core).

Cause, from the model's block deck at ff_hot with the core's inner nodes saved: the
four sinks on sq share their gate, vload, with the replica's sink, and their gate
capacitance couples the step on sq into it. vload rises 29 mV within 5 ns of a 400 mV
burst's start and falls about 10 mV under its quiet value at its end. The servo takes
that out over tens of ns, so sq carries a tail of about 25 mV 20 ns after the burst
(about 0.17 of the step at its end, decaying with about 38 ns) and crosses vth near 10.5 ns,
where the model's two lags, fitted on the 150 mV burst's half and quarter times, cross
at about 9 ns. rep, and vth with it, moves by 10 mV through the same node.

Fix: not made yet. Either the model gets the kick as the step high-passed with the
servo's time constant, with its share and time constant read from the block deck, or
the sinks are cascoded so that the step on sq no longer reaches vload, which also
takes the burst out of rep and vth.
