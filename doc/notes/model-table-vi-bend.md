# Tuning table VI slope read low where the curve bends

At ff_cold the model's VI slope at ratio 32's lock point (band 3, VI 0.844 V) was 477.3 MHz/V, and 468.1 MHz/V anywhere between 0.75 and 0.85 V. A short ring run of its own, with finer VI points in band 3 at ff_cold, gives the ring's own slope there as about 497 MHz/V. The old figure was 4 % low, and 6 % low on the segment below the point.

The cause is the interpolation. The table holds VI at 0.1 V points, and the model interpolated linearly between them. The ring's VI slope rises steadily across the range because the VI transconductor starts near threshold, so a straight segment gives the slope at the segment's middle, not at the lock point. The central difference that the model takes over 0.01 V straddled the 0.85 V point and gave a mixture of the two segments. Kvi enters the integral gain directly, so the model's phase margin and relock at that ratio were computed with too little integral gain.

The table now follows each column along VI with a monotone cubic Hermite curve. Each node's slope is the slope of the parabola through the node and its two neighbours, so a quadratic column is followed exactly. The slope is set to zero where the column turns and is held to three times the smaller neighbouring secant, so the curve never overshoots between two points, and a flat start at the bottom of the range stays flat. Beyond the ends the table continues along the curve's end slopes. VP is still interpolated linearly. `TuningTable.lock_vi` solves for VI on the same curve, and the loop bench's lock point now calls it, so the loop starts exactly at the table's frequency. The calibration on the model runs in the same time as before.

## Figures

| VI slope in band 3 at ff_cold | MHz/V |
| --- | --- |
| ring run, secant 0.83 to 0.84 V | 493.2 |
| ring run, secant 0.84 to 0.85 V | 497.5 |
| ring run, quadratic fit over 0.80 to 0.88 V, at 0.8445 V | 494.4 |
| old table at the lock point (0.8441 V) | 477.3 |
| old table between 0.75 and 0.85 V | 468.1 |
| new table at the lock point (0.8444 V) | 492.9 |

The ring run is `signoff sim` of a scratch bench at ff_cold (schematic). It holds the table's deck in band 3 at VI 0.80, 0.82, 0.83, 0.84, 0.85, 0.86 and 0.88 V with VP at VMID, each dwell settled as the table's are and measured over 8 periods. Its 0.85 V dwell reads 802.786 MHz against the table's 802.775 MHz. The quadratic fit leaves 83 kHz of residual, so the local secants are the better figure at the lock point. The table figures are from tests/cases/ring_table_ff_cold.csv (ring_table bench, schematic) read by the model.

At the run's seven points the new curve lies within 0.02 % of the ring from 0.82 to 0.88 V and 0.06 % low at 0.80 V, where the old straight lines lay 0.03 to 0.09 % high.
