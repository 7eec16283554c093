# Calibration windows can come within 50 mV of VIHI

The controller marks a ratio invalid when VILO or VIHI is up at the end of integral window A. A flag only says that VI has crossed 9/36 or 25/36 of VDD, so a ratio whose windows pass just under VIHI stays valid, although every window is required to keep 50 mV from the flags.

The logic bench's near-flag case (x3_near_flag) runs the ss_hot table with band 0 scaled so that ratio 32 locks at 1.16 V, 27 mV under VIHI at 1.71 V (1.1875 V). Ratio 32 is marked invalid because the kick search at ICODE 0 ends at its limit of 15 half cycles (about 1.12 V) short of the lock point, not because of a flag: window A ends at 1.156 V with both flags low, and a trial of the final kick search at ICODE 14 reaches 1.192 V, where nothing reads the flags. The controller declares lock at ratio 31 (VI 1.096 V) and refuses a request for 32 with lock held, as it should. Ratio 31 stays valid, although its windows A and C reach 1.138 V, 49.5 mV under VIHI, so the case's margin check is a listed miss. Run: `signoff sim signoff/lyncet.toml logic --out /work/runs/logic/full1` (model, committed ring table at ss_hot).

The controller's calibration on the model (calibrate.Calibration, which the logic bench shows picks the controller's table) was run by a script outside the project for ratios 31 and 32, with ratio 32's lock point moved from 1.08 to 1.19 V in 10 mV steps. Ratio 32 stays valid up to a lock point of 1.12 V, and its highest window is then 1.165 V, 22 mV under VIHI. From 1.13 V on it is invalid. Windows A and C sit two half cycles of ICODE 0 current above the kick that the search finds (about 36 mV at ss_hot), and an upward kick trial can end one step past the lock point, so a lock point more than about 1.10 V at 1.71 V leaves a window inside the 50 mV. The measured tables meet the margin with room: the least margin of a valid ratio is 274 mV at tt, 64.3 mV at ss_hot (ratio 32) and 274 mV at ff_cold (same run).

Fixed in the logic. Calibration now reads the flags three times at the end of each ratio, with VI kicked past the farthest windows by 3 half cycles of KUP or 4 of KDN at ICODE 0, and marks the ratio invalid when either flag rises (the note on the flag reads past the windows). In the near-flag case ratio 31 is now invalid as well, since its first read reaches 1.192 V, and the case's X3 check passes. With no valid ratio left in the case, its check of lock at the closing ratio is missed instead (`signoff sim signoff/lyncet.toml logic --out /work/runs/flags/logic_full`, model).
