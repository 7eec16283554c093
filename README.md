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

Every figure below is from the schematic (xschem netlists with junction areas and estimated wire loads),
simulated in ngspice by the named bench of `signoff run signoff/lyncet.toml`. None is from the model or an
extracted layout, since neither exists yet. Corners: tt (27 C, 1.80 V), ss_hot (125 C, 1.71 V, passives high),
ff_cold (-40 C, 1.89 V, passives low).

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| lock_typical, whole transistor loop locks at 800 MHz | 1 | 1 (settles in 0.32 us) | | | lock | met |
| lock_phase_steps, locks at 775 MHz, three phase steps a cycle | 1 | 1 (settles in 0.52 us) | | | lock, ratio 31 | met |
| lock_corners | 1 | 1 | 1 (0.68 us) | 1 (0.52 us) | lock | met |
| static_phase_error | ±100 ps | -62.5 ps | -111.4 ps | -48.2 ps | lock | open |
| power, analog blocks, 200 fF root | ≤ 28 mW | 3.86 mW | 3.64 mW | 4.32 mW | lock | met at tt |
| range_low, lowest band at VI 0.45 V | ≤ 400 MHz | 284.6 MHz | 233.1 MHz | 358.2 MHz | ring | met |
| range_high, highest band at VI 1.25 V | ≥ 800 MHz | 1048.2 MHz | 888.4 MHz | 1239.3 MHz | ring | met |
| band_overlap | ≥ 5 % | 29.5 % | 24.0 % | 34.4 % | ring | met |
| divider_corners, miscounts at 800 MHz, ratio changed every cycle | 0 | 0 | 0 | 0 | divider | met |
| divider_window_corners, least retimer margin | ≥ 100 ps | 334.4 ps | 457.3 ps | 251.5 ps | divider | met |
| divider_mismatch and divider_window_mismatch, 8 samples | 0, ≥ 100 ps | | 0, 456.1 ps | | divider | met |
| divider_overspeed, 1 GHz | 0 | | 0 | | divider | met |
| divider_startup, cycles to a right count | ≤ 2 | 1 | 1 | 1 | divider_startup | met |
| reference_spur | ≤ -35 dBc | -43.6 dBc | -68.6 dBc | -39.7 dBc | pump | met |
| reference_spur_mismatch, 8 samples | ≤ -35 dBc | -34.8 dBc worst | | | pump | open |
| static_phase_error_mismatch, detector and pumps, 8 samples | ±100 ps | -99.5 ps worst | | | pump | met |

Bandwidth, phase margin, relock, VI at lock, jitter, the model's agreement and every row of the logic and its
flow are not built yet. They stand on `signoff/pending` with the reason for each.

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
