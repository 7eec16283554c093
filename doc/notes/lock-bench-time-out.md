# The ff_cold lock run outlived its time-out

In the first whole sign-off run on a clean clone, the lock bench at ff_cold was stopped at its 50-minute time-out with the closed loop about 44 CPU-minutes in, so the lock_corners row had no value there. The same run alone, with fewer processes on the machine, had locked in about 47 minutes (0.52 us to settle, -48.2 ps static phase error). The ff_cold loop takes more time steps than tt or ss_hot, and in a whole run the lock runs start last and share the cores with the divider and pump samples.

The time-out was then raised to 100 minutes. The lasting fix was a shorter run. The lock bench now plans its whole transistor run on the model, from the cycle where a 1 ns step's residue falls below 5 ps plus the eight judged cycles, and the configuration bounds that plan by a count of reference cycles. With the extracted front end and calibrated codes a corner's run costs 14 to 22 CPU minutes, and the time-out in signoff/lyncet.toml is set for a run at the bound on a host 1.5 times slower (see the note on the lock run's cost).
