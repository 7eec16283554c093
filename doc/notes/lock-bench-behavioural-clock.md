# The behavioural divider clock made FB wander by 10 ps

In the first settling runs the behavioural divider drove the clock pin of divn's FB flip-flop straight from a B-source. ngspice sets no breakpoint on such an edge, so the flip-flop's clock-to-output delay changed by up to 14 ps from cycle to cycle with the time grid (255 to 269 ps at a 50 ps step limit), and by up to 35 ps at a 100 ps limit. The settled FB-to-REF error then jumped by about 10 ps between cycles, which no loop behaviour explains.

The clock was then fed to the flip-flop through 1 kOhm into 5 fF, so the capacitor's truncation error forced short steps at every edge, and the delay stayed within 258 ± 3 ps once the loop had settled. The settling run kept its 50 ps step limit, because at 100 ps the error still scattered by ±25 ps.

The lock bench no longer has a settling run. It runs the whole loop on transistors at every corner (see the note on the lock run's cost), so FB comes from divn's own flip-flop clocked by the real divider, and none of this applies to it.
