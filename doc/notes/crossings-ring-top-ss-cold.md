# The ring's top is slowest at ss, -40 C and 1.71 V

At the crossing ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) band 0 at VI 1.2 V runs at
861.2 MHz, below the 880 MHz of the own row ring_lock_top. Band 0 at VI 1.25 V gives 889.3 MHz there, against
905.0 MHz at ss_hot in the clean-clone CI run of 7970dc3. These are schematic figures from a copy of the ring
bench that reads each run from 30 ns instead of 10 ns (the bench itself gives no figure at this crossing, see
the design note on the ring's slow start at ss_cold). Every other crossing meets the row, with 987.7 MHz or
more.

ring_lock_top is held at ss_hot alone, on the assumption that the ring is slowest at the slow corner and
125 C. At 1.71 V and ss the ring runs slower cold than hot, most likely because the thresholds of its starved
stages and of the VI transconductor rise at -40 C by more than the mobility gains. The model still calibrates
every ratio at ss_cold (loop_margin run of the crossings: ratio 32 in band 0 at VI 1.047 V, no ratio invalid),
but the row's 10 % of room above 800 MHz for drift after calibration is not there.

The ring has not been changed. The proposed mend is more speed at the top of band 0 (for example less fixed
load on the stage nodes, or more range from the VI transconductor), so that band 0 at VI 1.2 V reaches 880 MHz
at ss_cold, and ring_lock_top held at ss_cold as well as at ss_hot.

The crossings run on commit 5e45983 (schematic) gives 860.7 MHz again; the ring is unchanged, and the item stays
on signoff/pending (crossings-ring-top-ss-cold).
