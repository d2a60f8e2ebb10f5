# mixer: four-phase passive mixer front end (design rules ahead of the cells)

## 1. Design
The mixer is not built yet, and signoff/pending lists it as suiro:cell:mixer. This note holds the rules that its
cells must keep. The structure and budgets are those of "Suiro architecture", section 6. The divider and the 25 %
clock generation follow "Low Power Dual Mode Bluetooth 5.1/Bluetooth Low Energy Receiver Design", section 4.3.5.

## 2. lo_div2, the divide-by-two
The divider has no reset, so it must divide from every state that it can power up in, at every corner. A state
that holds still is a dead LO.

A ring I -> Q -> Ib -> Qb -> I of four clocked inverters on alternate clock phases has four inversions. Started at
I = Ib = 0 and Q = Qb = 1, every stage already holds the inverse of its input, so no clock edge changes a node.
Keepers hold that state too, and the mixer has no LO. A bench that starts from a complementary state passes every
row and never shows it (design review D1, doc/design_review.rst).

lo_div2 must therefore hold I against Ib and Q against Qb with cross-coupled inverters strong enough to break an
equal state within one clock period, or have every state on its divide-by-two cycle. The bench lo_start starts it
from I = Ib = 0 with Q = Qb = 1, from I = Ib = 1 with Q = Qb = 0, and from the plain operating point, each seeded
with 1 mV on I - Ib and Q - Qb in both signs. It prints lo_start.divides = 1 only when, from 10 ns on, P0 to P3
rise in order a quarter period apart, no two are high at once, and |I - Ib| exceeds 0.8 vdd. The row lo_start
(min 1, every corner) comes with lo_div2, and signoff/pending holds it as mixer:spec:lo_start until then.

## 3. Start state of a working divider
A divider that divides from every start state may still start in either of its phases. That turns all four phases
together by a multiple of 90 degrees and changes no figure of one run. Every bench other than lo_start starts the
divider by .ic in one fixed state on its cycle, the same in every run of a deck, because phase-stepped runs combine
only when their phases agree (design review E1).
