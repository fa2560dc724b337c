# Bent resistors in the core layout

The first cut drew every res_high_po longer than 25 um as a snake from the kit's
generator, to keep the row low. LVS then found two faults.

- With an even number of segments both ends of a snake sit at its bottom, so the
  column from one end crossed the jog from the other and shorted the resistor.
- Magic's extraction gives a bent resistor less than its drawn length: the 105 um
  load read 102.48 um and the 80 um degeneration resistor 76.36 um, outside LVS's 1%.

Fix: a long resistor is drawn as straight pieces of at most 25 um in series, each a
separate generated device. LVS merges the pieces back into one resistor, and the
extra contact heads add well under 1% to the largest values.
