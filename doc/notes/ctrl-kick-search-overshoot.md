# Kick search drove the ring past its target

The first KICK search galloped (1, 2, 4, 8 half cycles) and then halved the bracket in both directions. On the logic bench's stand-in ss_hot ring, band 0 ran at 717 MHz at the VI preset and ratio 32 needed about five half cycles up, so the trial of eight took the ring to 884 MHz in calibration, 23 % above its band-search peak. An upward search now adds one half cycle a trial and stops at the first count past the target, so no trial ends more than one step above it. A downward search still gallops, because every downward trial leaves the ring below its band-search frequency. The kick that is kept is the end of the bracket whose count lies nearer the target, which the band search's residual count stands for at no kick.
