# Review table

Each finding of the plan's design review (shared/design-review.md, "Design review of the Suiro plan") and of later reviews,
with the test or run that covers it, or the issue of the plan (architecture section 11) that will.
"Open" means no test or run covers it yet.

## First review of the plan

| finding | what it asks | covered by | state |
|---|---|---|---|
| R1 | ring continuity on merged Activ, Metal1 and grown contacts | plan issue 2 (guardring): geometry ring check and its four tests | open |
| R2 | schematic-era faults name spec:ROW/schematic; mixer patches edit schematic and generator together | plan issue 8 (switch_w_quarter faults) | open |
| R3 | IRR from the phase error wrap(phi_Q - phi_I - 90 deg), no absolute value | plan issue 9: measure.py tests, Q leading and Q lagging | open |
| R4 | out-of-band IIP3 referred by the in-band gain at 1 MHz | plan issue 9: iip3 bench; cubic-plus-low-pass test | open |
| R5 | CI run count | as B1 | open |
| R6 | faults within signoff's time-out | plan issues 8 to 10: caps per bench; docs/quad.md gives the CPU cost per device and microsecond | open |
| R7 | locked pending rows for faults whose row is not met | signoff/pending holds mixer:faults:*; `signoff lock` passes in every `signoff run` of CI | covered for the list; the faults come with the mixer |
| R8 | IRR mismatch budget, 0.4 deg phase sigma | plan issue 9 and the mixer design | open |
| R9 | res_ratio_err with "rc" extraction | plan issue 5 (resarray) | open |
| R10 | sizing conditions: quarter-width switch and a dead switch miss gain at tt | plan issue 7: model.py checks | open |
| R11 | Magic may extract one device per finger | docs/quad.md, run `make char-quad`: one device per finger | covered for the quad |
| B1 | CI under 60 minutes | the primitives run in CI; mixer runs from plan issue 8 | open for the mixer |
| B2 | a 2-core machine | none: no plan that keeps every row, sample and fault fits 60 minutes on 2 cores | open |
| B3 | issues hold their flow runs | architecture section 11 lists each issue's whole runs | plan only |
| B4 | switch gate against the 3 mW budget; R_on(ss_hot) x C_g(ff_cold) at most about 2.2 ps | docs/quad.md, run `make char-quad`, gives the product of the drawn switch | measured; the power budget is redone with the mixer (plan issue 8) |
| B5 | the Verilog-A check reads report.json after `signoff run`, not inside `make test` | `make test` runs unit tests only (Makefile); the check comes with plan issue 12 | open |

## Second review of the plan (issue 6)

| case | what it says | state |
|---|---|---|
| 1 | a divider ring of four clocked inverters started at I = Ib, Q = Qb never divides | not built yet: the rule stands in docs/mixer.md; signoff/pending row suiro:cell:mixer names it |

Case 1 held for the plan: architecture section 6.1 says that any start state only turns the phases.
That holds for a divider whose every state lies on its cycle.
It does not hold for a ring of four inverting stages: the state I = Ib = 0, Q = Qb = 1 is a fixed point.
