# Lyncet

Lyncet is a dual-path charge-pump ring PLL on SKY130 that clocks one tile of a many-core accelerator. It
multiplies a 25 MHz reference by a ratio from 16 to 32 and gives 400 to 800 MHz in 25 MHz steps, so the
power manager can move a tile's clock for voltage and frequency scaling. Its feedback divider counts 4N + K by
switching between the four quadrature phases of two divide-by-2 stages, with a retimed 4:1 multiplexer, so the
ratio can change on any output cycle without a glitch (N. Krishnapura and P. R. Kinget, "A 5.3-GHz
Programmable Divider for HiPerLAN in 0.25-um CMOS", Sections II and III).

```
 REF ─► pfd (refbuf, fbbuf) ─UP/DN─┬─► pump_p (PCODE) ─► VP ──┬─ Rp to VMID, Cp    fast input
                 ▲                 └─► pump_i (ICODE) ─► VI ──┴─ Ci                slow input
                 │                                           ▼
                 FB ◄─ divn (÷N, K steps) ◄─ divider_front (÷2, ÷2 quadrature, retimer, 4:1 mux)
                                                   ▲
                                   ring (BAND) ─► clkbuf ─┴─ DIVCK        clkbuf ─► CLKOUT (200 fF root)
 bias ─► IRING, IPU, IIU, VMID
 lyncet_ctrl (SystemVerilog, clocked by REF) ─► EN PFDEN RSTB FUP FDN HOLD PCODE ICODE BAND DIVN DIVK
```

The controller lyncet_ctrl calibrates a band and both pump codes for every ratio at start-up, by counting FB
against the reference, and walks the loop one ratio at a time on each request.

## Results

Corners: tt (27 C, 1.80 V), ss_hot (125 C, 1.71 V, passives high), ff_cold (-40 C, 1.89 V, passives low).
Figures marked (S) are from the schematic (xschem netlists with junction areas and estimated wire loads) in
ngspice, and figures marked (M) are from the phase-domain model, fitted to that corner's block runs on the
schematic. None is from an extracted layout, since nothing is drawn yet. Jitter is an estimate from simulated
sensitivities and device noise.

Every figure comes from the clean-clone CI run of 21 Dec (`signoff run signoff/lyncet.toml`, commit
945fd9d).

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| lock_typical, loop locks at 800 MHz (S) | 1 | 1 (settles in 0.36 us) | | | lock | met at tt and ss_hot |
| lock_phase_steps, 775 MHz, three phase steps a cycle (S) | 1 | 1 (0.32 us, +10.0 ps, agreement 6.5 %, 0 count errors) | | | lock, ratio 31 | met |
| lock_corners (S) | 1 | 1 (settles in 0.36 us) | 1 (0.44 us) | not finished when written | lock | met at tt and ss_hot |
| static_phase_error (S, settling run) | ±100 ps | +4.5 ps | -17.5 ps | not finished | lock | met at tt and ss_hot |
| model_agreement (S against M) | ≤ 20 % | 7.0 % | 5.9 % | not finished | lock | met at tt and ss_hot |
| lock_count, ring count errors (S, ten-cycle run, own row) | 0 | 0 | 0 | not finished | lock | met at tt and ss_hot |
| power, analog blocks, 200 fF root (S, ten-cycle run) | ≤ 28 mW | 4.42 mW | | | lock | met at tt and ss_hot |
| range_low, lowest band at VI 0.45 V (S) | ≤ 400 MHz | 261.1 MHz | 214.2 MHz | 328.7 MHz | ring | met |
| range_high, highest band at VI 1.25 V (S) | ≥ 800 MHz | 1077.1 MHz | 913.0 MHz | 1272.5 MHz | ring | met |
| band_overlap (S) | ≥ 5 % | 27.7 % | 21.9 % | 32.8 % | ring | met |
| ring_lock_top, band 0 at VI 1.2 V (S, own row) | ≥ 880 MHz | | 894.5 MHz | | ring | met |
| divider_corners, miscounts at 800 MHz, ratio changed every cycle (S) | 0 | 0 | 0 | 0 | divider | met |
| divider_window_corners, least retimer margin (S) | ≥ 100 ps | 334.4 ps | 457.3 ps | 251.5 ps | divider | met |
| divider_mismatch and divider_window_mismatch, 8 samples (S) | 0, ≥ 100 ps | | 0, 456.1 ps | | divider | met |
| divider_overspeed, 1 GHz (S) | 0 | | 0 | | divider | met |
| divider_startup, cycles to a right count (S) | ≤ 2 | 1 | 1 | 1 | divider_startup | met |
| reference_spur (S) | ≤ -35 dBc | -39.6 dBc | -46.2 dBc | -40.1 dBc | pump | met |
| detector and pump offset at the zero-charge point (S) | | +9.8 ps | -15.2 ps | -14.4 ps | pump | figure |
| reference_spur_mismatch, 8 samples (S) | ≤ -35 dBc | -47.5 to -35.6 dBc | | | pump | met |
| static_phase_error_mismatch, detector and pumps, 8 samples (S) | ±100 ps | -10.5 to +40.1 ps | | | pump | met |
| bandwidth, every ratio (M) | 1.5 to 2.5 MHz | 1.84 to 1.99 MHz | 1.63 to 2.03 MHz | 1.90 to 2.13 MHz | loop | met |
| phase_margin, every ratio (M) | ≥ 55 deg | 59.4 deg | 57.7 deg | 60.7 deg | loop | met |
| phase_margin_trim_corners (M, own row) | ≥ 55 deg | 56.1 deg | 54.1 deg | 57.7 deg | loop | open |
| lock_point_vi, every ratio (M) | 0.5 to 1.2 V | 0.78 to 0.90 V | 0.75 to 1.05 V | 0.79 to 0.90 V | loop | met |
| relock, every one-ratio step (M) | ≤ 2 us | 1.44 us | 1.44 us | 1.44 us | loop | met |
| relock_trim_corners (M, own row) | ≤ 2 us | 1.76 us | 1.76 us | 1.80 us | loop | met |
| calibration_valid, ratios marked invalid (M, own row) | 0 | 0 | 0 | 0 | loop | met |
| jitter, 10 kHz to 12.5 MHz at 800 MHz (M, estimate) | ≤ 15 ps | 11.8 ps | 11.8 ps | 12.4 ps | loop | met |
| relock_stretch, jitter_stretch (M) | ≤ 1 us, ≤ 10 ps | 1.44 us, 11.8 ps | 1.44 us, 11.8 ps | 1.44 us, 12.4 ps | loop | missed, gate nothing |
| logic_bench, failed checks (M around Icarus) | 0 | 0 | | | logic | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic | met |

The logic's flow rows, the divider front end's layout rows and every other open item are on `signoff/pending`
with the reason for each.

### Clean-clone CI

`bash .ci/run` on a clean clone of commit 945fd9d (CI=true, empty HOME, 8 cores) started at 02:05 UTC on
21 Dec. pytest (326 tests) passed in its first minutes. signoff starts the runs in the order of the limits
file's rows, so the divider, ring and pump runs came first and the four lock runs started 41 minutes in;
each of them takes about 25 minutes (about 15 CPU minutes for the ten-cycle run on transistors). The run had
not ended when this page was written, 60 minutes in, so with the faults the whole CI takes about 80 minutes on
this machine, over the 60-minute aim and inside CI's 120 minutes. The lock figures above are from that run
where it had written them.

## Quick start

On a fresh machine with the design tools and the SKY130 kit in `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make lock` | installs the Python package, netlists every leaf schematic into `build/xschem/`, and runs the lock bench at `CORNER` (tt by default): calibration on the model, ten reference cycles of the whole loop on transistors and the settling run |
| `make loop` | the loop bench at `CORNER`: block runs, the controller's calibration on the model, bandwidth, phase margin, VI at lock, relock and the jitter estimate |
| `make test` | what CI runs: the pytest suite, then `signoff run` on every configuration in `signoff/`, then the open items of `signoff/pending` |

Other targets:

| Command | What it does |
|---|---|
| `make lock-transistors CORNER=tt RATIO=32` | the whole transistor loop until it settles, outside CI (about 31 CPU minutes a simulated microsecond) |
| `make ring-tables` | writes the ring tuning tables of the three corners into `tests/cases/`, for the logic bench |
| `make model-drift` | calibrates the model at -40 C and runs it at 125 C with the codes held, and the reverse |
| `make plot-noise`, `make plots` | the phase-noise estimate by source, the tuning curves and the lock transient |
| `make benches` | the bias, detector and clock-buffer decks at one corner, set by `CORNER`, `VDD` and `TEMP` |
| `make behavioural` | an ideal loop for debugging the lock bench only; no figure of the project comes from it |

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's limits
(`signoff help`). `signoff/lyncet.toml` names the leaf blocks and the benches, and includes
`signoff/lyncet.limits.toml`, an equal copy of the locked limits. The last line of `signoff run` is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`, the one list of
rows not met and parts not built yet, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: bias, pfd, pump_p, pump_i, ring, clkbuf, divider_front, divn |
| `spice/` | `divider.spice` and `lyncet_pll.spice`, the hand-written levels above the leaves |
| `benches/` | ngspice decks |
| `rtl/` | the controller lyncet_ctrl and its generated constants package |
| `lyncet/` | Python: the phase-domain model, block characterisation, the controller's calibration on the model, measurements, the command benches and plots |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests, with `cases/` for inputs written here and `faults/` for the planted test bugs |
| `doc/` | design review, design notes and plots |

## Blocks

| Block | Ports | Function |
|---|---|---|
| bias | VDD VSS EN IRING IPU IIU VMID | beta multiplier with start-up, ring and pump reference currents, VMID = 0.85 V |
| pfd | VDD VSS REF FB EN UP UPB DN DNB | tristate detector with matched REF and FB buffers, 200 to 250 ps reset delay |
| pump_p | VDD VSS UP UPB DN DNB FUP FDN PCODE[3:0] IPU VMID VP | proportional pump with steered sources, geometric 4-bit code, Rp and Cp to VMID |
| pump_i | VDD VSS UP UPB DN DNB FUP FDN HOLD ICODE[3:0] IIU VMID VI VILO VIHI | integral pump into Ci with steered sources and a replica-bias amplifier, HOLD from a divider of its own, VI range flags |
| ring | VDD VSS VI VP BAND[3:0] IRING OUTP OUTN | three-stage pseudo-differential ring, 4-bit binary band bank |
| clkbuf | VDD VSS OUTP OUTN DIVCK CLKOUT | rail-to-rail restore, divider clock and 200 fF clock root |
| divider_front | VDD VSS RSTB DIVCK SX SY SXB SYB MUXOUT | TSPC ÷2, quadrature ÷2, retimer, 4:1 mux |
| divn | VDD VSS RSTB MUXOUT DIVN[2:0] DIVK[1:0] SX SY SXB SYB FB | ÷N counter with K phase steps, from kit cells |

The ratio is 4N + K with DIVN = N - 1 (N from 4 to 8) and DIVK = K (0 to 3, and 0 when N is 8). The
controller's ports and registers are in the datasheet.
