# Divider: quadrature phases unevenly spaced

The first divider_front took XB and YB from X and Y through a pass gate and one inverter, and X and Y through two inverters, with D2B made the same way from D2. At tt and 800 MHz the rising edges at the mux were spaced 1182, 1243, 1190 and 1383 ps instead of 1250 ps.

The cause is the TSPC flip-flop itself. Its output falls one stage after the clock edge (the clocked NMOS pulls it down at once) but rises two stages after it (the middle node must fall first), about 70 ps later at tt. A complement made from that output inherits the fast edge where the true phase has the slow one, and D2 against D2B adds the same skew again. No splitter sizing tracks this across corners.

The fix gives every signal whose rising edge is used its own flip-flop: div2 is a TSPC toggle with a twin that samples the inverted output, and XB and YB come from twins of X and Y clocked by the same edge. Every phase now rises on a flip-flop's slow edge through identical buffers, and XB and YB carry dummy loads equal to the flip-flop input and inverter that X and Y drive. The twins sample the inverted data of the Johnson pair, so they are forced to the complement after one edge from any power-up state. With a step limit of tp/50, MUXOUT now rises from each phase within 2.2 ps of one input period after the phase before it, at tt and at ff_cold (800 MHz).
