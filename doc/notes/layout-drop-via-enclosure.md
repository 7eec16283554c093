# Divider layout: met2 drops short of their vias on PMOS contacts

The first drawing of divider_front failed 669 checks of Magic's met2.5 - met2.4 rule and 167 of the kit deck's m2.5 (met2 around via1 by 0.085 um on two adjacent edges). Every one was on a PMOS contact. The script drew each met2 drop from the contact's pad to its track with the pad end first. Above the band (the PMOS side) that put the two ends in the wrong order, so after sorting the drop stopped 0.13 um short of both vias and covered only half of each. LVS still matched, because the halves overlapped.

A drop now runs from the lower of its two ends to the higher, 0.13 um past each via centre line, and the via sits 0.03 um inside the drop on both sides across it. Both decks pass.
