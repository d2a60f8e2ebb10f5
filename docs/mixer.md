# The mixer: rules for its cells, before they are built

The mixer is not built yet (signoff/pending: suiro:cell:mixer).
This file holds the design rules its cells must keep, from the plan and from the reviews.
The plan is shared/architecture.md ("Suiro architecture"), section 6; the source is "Low Power Dual Mode Bluetooth 5.1/Bluetooth
Low Energy Receiver Design", section 4.3.5 (divider and 25 % clock generation).

## lo_div2: the divide-by-two

Rule: the divider divides from every start state, at every corner.
A divider with no reset may start in any state; a state that holds still is a dead LO.

Case (issue 6, case 1):
- A ring I -> Q -> Ib -> Qb -> I of four clocked inverters on alternate clock phases has four inversions.
- Started at I = Ib = 0 and Q = Qb = 1, every stage already holds the inverse of its input.
- No clock edge changes a node, and keepers hold the state too: the mixer has no LO.
- A bench that starts from a complementary state passes every row and never shows it.

What lo_div2 must have:
- Cross-coupling between I and Ib and between Q and Qb (cross-coupled inverters or keepers) strong enough
  to break an equal state within one clock period; or a structure whose every state lies on its
  divide-by-two cycle.
- A start-up run at each of tt, ss_hot and ff_cold from I = Ib and Q = Qb (both polarities), which must reach
  division within a fixed number of 2xLO periods. It is a row of the mixer's own configuration, added with
  lo_div2.

## Start state of a working divider

A divider that divides from every start state may still start in either of its two phases.
That turns all four phases together by a multiple of 90 degrees and changes no figure (architecture 6.1).
