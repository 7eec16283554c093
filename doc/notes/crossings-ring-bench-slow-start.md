# The ring starts too late for the ring bench at ss_cold

At the crossing ss_cold (ss, 1.71 V, -40 C, passives high) the ring bench and ring_floor gave no figure. Each of
their transients starts from the ring's DC operating point, where OUTP and OUTN sit together at 0.76 V, and the
ring takes 13.5 ns to leave it in band 15 at VI 0.45 V (12.4 ns in band 12, 10.4 ns in band 9). The bench reads
every run over seven periods from 10 ns, so its post found the start-up in the window and stopped with "ring
not settled: 233.3 then 225.7 MHz" (band 9) and, for ring_floor, "249.2 then 161.6 MHz". The ring itself
starts and then runs at a steady 161.6 MHz in band 15 at VI 0.45 V, well below 400 MHz.

A copy of the bench that reads each run from 30 ns (first stop 100 ns) gives 161.6 MHz at the low end,
889.3 MHz at the top, 36.3 % least band overlap, 861.2 MHz in band 0 at VI 1.2 V and 0.0141 % drift after the
opened band bit, all from the schematic. That copy is a diagnostic and is not kept in the project.

The benches have not been changed. The proposed mend is to read each run a count of cycles after the
differential swing first passes a set level, instead of from a fixed 10 ns, or to start each run with a small
kick on OUTP and OUTN so that it does not wait on the balanced operating point.

## After the change

The ring and ring_floor benches now read each run 8 cycles after the outputs' difference first reaches 0.4 V (the
note on the ring bench's start count). In the crossings run on commit 5e45983 ss_cold gives 161.6 MHz at the low
end, 888.8 MHz at the top, 36.30 % least overlap, 0.0141 % drift after the opened bit and 860.7 MHz in band 0 at
VI 1.2 V (schematic), the figures of the diagnostic copy within 0.5 MHz.
