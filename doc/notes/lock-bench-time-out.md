# The ff_cold lock run outlived its time-out

In the first whole sign-off run on a clean clone, the lock bench at ff_cold was stopped at its 50-minute time-out with the closed loop about 44 CPU-minutes in, so the lock_corners row had no value there. The same run alone, with fewer processes on the machine, had locked in about 47 minutes (0.52 us to settle, -48.2 ps static phase error). The ff_cold loop takes more time steps than tt or ss_hot, and in a whole run the lock runs start last and share the cores with the divider and pump samples.

The lock bench's time-out is now 100 minutes. The lasting fix is a shorter run: a divider front end with fewer than its 294 transistors, and the model for the corner settling runs, as the specification allows when a corner takes over 30 minutes.
