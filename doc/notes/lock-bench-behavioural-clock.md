# The behavioural divider clock made FB wander by 10 ps

In the first settling runs the behavioural divider drove the clock pin of divn's FB flip-flop straight from a B-source. ngspice sets no breakpoint on such an edge, so the flip-flop's clock-to-output delay changed by up to 14 ps from cycle to cycle with the time grid (255 to 269 ps at a 50 ps step limit), and by up to 35 ps at a 100 ps limit. The settled FB-to-REF error then jumped by about 10 ps between cycles, which no loop behaviour explains.

The clock now reaches the flip-flop through 1 kOhm into 5 fF, so the capacitor's truncation error forces short steps at every edge. The delay then stays within 258 ± 3 ps once the loop has settled. The settling run keeps its 50 ps step limit, because at 100 ps the error still scatters by ±25 ps.
