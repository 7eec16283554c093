# Calibration reads the VI flags past its windows

Each ratio's calibration now ends with three flag reads, after the final kick search. A read holds VI at the preset for two cycles, kicks it to the farthest level that a group of windows reached, and then kicks it further at ICODE 0 by a fixed count of half cycles, the margin. The band is parked at 15 for the whole read, so the ring runs slow and nothing is counted. The controller takes VILO and VIHI through its synchronisers at the end of the read, and a flag raised at any of the three reads marks the ratio invalid. A ratio whose windows pass within the margin of a flag is therefore refused, which is how the controller keeps the architecture's rule that every calibration window stays at least 50 mV inside the flags.

| Read | Kick to the farthest window | Margin at ICODE 0 |
|---|---|---|
| 1 | the higher of the preset and windows A and C, at ICODE 0 | 3 half cycles of KUP |
| 2 | the lowest of the preset, window B and the first kick search's largest downward trial, at ICODE 0 | 4 half cycles of KDN |
| 3 | the final kick search's largest trial, at the stored ICODE | 3 half cycles of KUP for a ratio above the preset, 4 of KDN below it |

The third read is needed because the final kick search runs at the stored ICODE, whose step is up to 2.9 times the ICODE 0 step, so one of its trials can pass window A. In the logic bench's ss_hot case before this change, ratio 32's highest window was a trial of the final search at ICODE 13 (1.123 V), above window A (1.120 V). A count of ICODE 0 half cycles cannot reproduce that level without rounding by up to one step (18 mV at ss_hot), so the read repeats the trial's own kick and switches to ICODE 0 for the margin. The margin kick starts at cycle 12 of the read (MARGIN_CYCLE), a cycle after the longest kick that a read can need (17 half cycles) has ended, because the controller drops the last half of an odd kick at the next rising edge and would otherwise drop the margin's first half too.

## Margin

The margin is the least count of half cycles that makes 50 mV at every corner with the current that drives it. The table gives pump_i's forced current at ICODE 0 from the pump deck of the loop bench's characterisation (VI at the 0.85 V preset, schematic). The ss_hot currents are from `/work/runs/flags/loop_ss_hot`, the tt and ff_cold currents from the loop bench runs in `/work/runs/model/loop_tt` and `/work/runs/model/loop_ff_cold`, made before this change.

| Corner | KUP | KDN | Ci | 3 half cycles of KUP | 4 half cycles of KDN |
|---|---|---|---|---|---|
| tt | 24.70 µA | 25.70 µA | 20.29 pF | 73.0 mV | 101.3 mV |
| ss_hot | 20.95 µA | 18.12 µA | 22.76 pF | 55.2 mV | 63.7 mV |
| ff_cold | 30.04 µA | 31.63 µA | 17.96 pF | 100.3 mV | 140.9 mV |

Three half cycles of KDN make only 47.8 mV at ss_hot, so the down margin takes four. The up margin cannot take four. The model drives both directions with the mean of KUP and KDN (17.17 mV a half cycle at ss_hot), and ratio 32's highest window on the ss_hot block runs is 61.1 mV under VIHI, so four half cycles (68.7 mV) would mark a healthy ratio invalid. With three, its first read reaches 1.1763 V, 11.2 mV under VIHI (1.1875 V). On the model that read is 49.9 mV above window A's highest point rather than 51.5 mV, because the ss_hot leakage (-3.7 nA) lifts VI by 1.5 mV over a 276-cycle part of window A and a 17-cycle read sees almost none of it. With KUP's own current the margin is 55.2 mV.

## Timing

A read takes 17 cycles: HOLD_CYCLES (2), FLAG_SLOT (6) and SETTLE_CYCLES (8) of lead-in, then the decision, with no counting window. Three reads add 51 cycles (2.04 µs) to every ratio. In the logic bench, ratio 16 alone (case r2_pinned) now calibrates in 233.68 µs against 231.64 µs before, and the 17 ratios of case tt in 3844.6 µs against 3804.0 µs (225.8 against 223.4 µs a ratio, the rest of the difference coming from kick searches that take other paths).

The decision at a posedge uses the second synchroniser's output from before that edge, which holds VI's level at the falling edge two and a half cycles earlier. calibrate.Pins.synchronised_flags took the level one cycle later than that, so the model saw the last half cycle of a margin kick that the controller missed, and the two tables differed in the near-flag case. The read at the end of window A never showed the difference, because VI stands still in A. The model now reads the same half cycle as the controller, and the read's lead-in leaves room for the last half of a four-half-cycle margin, which ends at the falling edge of cycle 14.

## Results

The logic bench figures are from the controller in Icarus around the model, run with `signoff sim signoff/lyncet.toml logic --out /work/runs/flags/logic_full`, against `/work/runs/logic/full1` before. The controller and calibrate.py pick the same table in both cases that compare them (ss_hot and x3_near_flag).

| Case | Before | After |
|---|---|---|
| ss_hot | every check passed, least window margin 64.3 mV | every check passes, least window margin 67.5 mV |
| x3_near_flag | ratio 31 valid with windows 49.5 mV under VIHI, X3 missed | ratios 31 and 32 invalid, X3 passes, "lock declared at the closing ratio" missed |
| c6_invalid_path | "ratio 18 alone invalid" missed | that check and three more missed, because ratio 17 is now invalid |
| every other case | every check passed | every check passes |
| failures | 2 | 5 |

In x3_near_flag, ratio 31's windows A and C reach 1.138 V, 49.5 mV under VIHI, and its first read (1.192 V) raises VIHI. No ratio of the case is then valid, the controller stops with CAL_FAIL, and the case's later checks, which expect ratio 31 to lock, have nothing to lock at. The same case over ratios 30 to 32, run on a copy of the tree (`/work/runs/flags/variant.log`), passes every check: ratio 30 locks at 1.032 V with its windows 121.5 mV inside the flags, and a request for 32 is refused with lock held. In c6_invalid_path, the hole table puts ratio 17's lock point at 1.170 V and its window C at 1.203 V, 47.2 mV under VIHI at 1.80 V, so ratio 17 is now invalid as well, the request for 17 is refused, and the three checks on that walk are missed. Both cases were left as they are.

The loop bench at ss_hot was run on the schematic with `signoff sim signoff/lyncet.toml loop --corner ss_hot --schematic --out /work/runs/flags/loop_ss_hot`. The column before is the model part of the bench recomputed from the same block runs (pump log and tuning table) with the calibration of commit b0c942c.

| Figure | Before | After |
|---|---|---|
| invalid_ratios | 0 | 0 |
| phase_margin_deg | 57.657 to 60.487 | 57.657 to 59.153 |
| bandwidth_mhz | 1.6218 to 1.9938 | 1.6218 to 1.9938 |
| relock_us | 0.64 to 1.48 | 0.60 to 1.36 |
| trim_phase_margin_deg | 54.113 to 60.610 | 54.113 to 60.523 |
| trim_relock_us | 1.16 to 1.88 | 1.04 to 1.68 |
| vi_flag_margin_mv | 102.29 | 102.29 |
| step_peak_mhz | 867.67 | 867.67 |

Six entries moved by one code (ICODE of ratios 18, 20, 25, 28 and 31, PCODE of ratio 21), because the reads shift the ring's phase at the start of the next ratio's band search and a part's count moves by one with that phase, as the note on the hole case's neighbour describes. The same recomputation on the tt and ff_cold block runs named above leaves every ratio valid, with relock at most 1.52 µs (1.48 µs before) at tt and 1.48 µs at ff_cold.

## Limits

KUP and KDN were characterised at the preset only. Near VIHI the up source has about 0.52 V of headroom at 1.71 V, and a loss of more than 9% of KUP there would take the ss_hot up margin under 50 mV. The reads place VI past the level at which each window starts, so a window's drift from leakage is not covered (about 33 mV over a part at 67 nA, the logic bench's leakage cases). A fixed count also gives twice the margin at ff_cold, so there a ratio whose windows come within 100 mV of VIHI or 141 mV of VILO is refused, although the rule asks for 50 mV. The measured tables keep 274 mV at tt and ff_cold.
