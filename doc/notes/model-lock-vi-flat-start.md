# Lock point lost where a band's tuning starts flat

With the ring loaded as in the loop, band 1 of the tt tuning table reads 674.13 MHz at VI = 0.45 V and 674.12 MHz at 0.55 V, because the VI input is cut off at the bottom of the range. The table accepts a flat start like this (up to 0.5 % of fall), but `TuningTable.lock_vi` returned NaN for every target as soon as any step of the column failed to rise, so the lock bench's presets stopped with "band 1 does not reach 800 MHz" although 800 MHz lies at VI = 0.913 V.

`lock_vi` now skips a flat start and interpolates on the rising part above it, as the loop bench's own lock point always did. A column that falls anywhere above its first rise still has no lock point. A test covers both cases.
