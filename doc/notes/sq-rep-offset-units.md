# Quiet sq offset from the squaring units

With w=1 l=0.15 units (23 mV sigma of V_GS) and a one-unit replica against a
four-unit squarer, the quiet `sq` sat more than 100 mV sigma off `rep` and 7 of 30
mismatch samples trimmed to code 63. The offset is the unit mismatch times the
gate-to-sq gain.

Fix: M1 is four w=2 l=0.25 units in the squarer and two in the replica, each unit
with its own two PMOS diode fingers. The replica is half the squarer throughout,
with a load of 2 R_L and the squarer's filters scaled with its current, so both
branches sit at the same drain voltages. R_L (12.2 kohm at tt) holds the gain at
4.6 to 5.6 over the corners. The core_mc run at tt gave 28.6 mV sigma of quiet
`sq` minus `rep` over 30 samples (-60 to +48 mV), against 35 mV.
