# One mismatch sample started with the down pumps on

In one of the eight mismatch samples at tt, the pump bench's operating point left the detector's down flip-flop set. The down pumps ran from the start, the dump follower could not supply the integral pump's up current alone, and the replica-bias amplifier drove VGN to the rail. It slews CGN at 2 uA, so VGN needs about 6 us to come back, and for the whole run every down pulse sank several times the code current. The run read 673 ps and -10 dBc. The same deck run again alone started with the flip-flop clear and behaved normally.

The bench now holds the detector's enable low through the operating point and raises it 5 ns before the first REF edge, as the controller does at start-up and as the lock bench does. Its opening sweep then puts the zero-charge offset near +25 ps. Note that the replica-bias amplifier must not run with a pump forced on for long, which is why the force inputs freeze it.
