# Review findings

This table follows the design review of the 8x8 PUF array plan. The cases of the second review, worked through the bit cell, are in doc/design_review.rst. Each row names the finding, the state of its fix in this repository and the test or run that shows it. A finding that belongs to a later step of the order of work stays open, with the step that will close it.

| Finding | Fix | State | Shown by |
|---|---|---|---|
| O1 Tapless leaves fail the kit deck alone | puf_pair and puf_bitcell carry their own ties: a substrate tie under the VSS bar of puf_pair and a well tie under the VDD rail of puf_bitcell | Closed for both leaves; puf_tap is still to be drawn for the periphery | `signoff run signoff/puf8x8.toml` passes drc and lvs for both leaves in CI. The tapless variant (tests/cases/tie_study/tapless.patch) fails LU.a, LU.b and lvs in `signoff run --only drc,lvs`, as the design notes record |
| O2 Noise step, window and regeneration time disagree | tau is measured on the extracted bit cell at tt and ss_cold by the bitcell bench. The noise bench that uses it is not built yet | Open, step 4 | The bitcell bench figures in the design notes |
| O3 make cannot write views before sign-off | `make` builds only the layouts. Views come with `make views`, which is not written yet | Open, step 6 | Makefile |
| O4 The trim sweep can leave a sample with no crossing cell | Not built yet. Case 2 of the second review adds a check without the nulling source | Open, step 5 | signoff/pending (kaspuftiles:study:trim_fit) |
| O5 The .noise band starts at the evaluation rate | Not built yet | Open, step 4 | signoff/pending (kaspuftiles:study:noise_calibration) |
| L3 The eval run ends before the cycle limit | Not built yet | Open, step 3 | signoff/pending (puf8x8:spec:*) |
| L4 The static noise check cannot pass at the bench's step | Not built yet | Open, step 4 | signoff/pending (kaspuftiles:study:noise_static_check) |
| L5 The dummy check passes a layout in which it finds no pair | Not built yet. The leaves record every drawn shape, which the structural check can count | Open, step 2 | signoff/pending (kaspuftiles:check:layout_structure) |
| C1 A short reset lets the previous data decide the next response | Not built yet | Open, step 3 | signoff/pending (puf8x8:spec:*) |
| B2 The eval line and the fault re-runs were under-costed | Not built yet | Open, step 3 | signoff/pending (kaspuftiles:fault:*) |
| B4 The CI table left out work that CI must do | The design notes keep the measured time of every run made so far, and the CI total | Open until every bench of the budget is measured (step 4) | Run times in the design notes |
