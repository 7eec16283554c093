# Divider layout: slivers in the nitride cut between poly contacts

After the metal fixes, the kit deck found three npc.1 errors (npc narrower than 0.27 um) in divider_front, all in the retimer rows. Magic draws the nitride poly cut (NPC) itself, as each poly contact grown by 0.1 um and then bridged across gaps under 0.27 um. Each error sat where two neighbouring gate columns had their poly contacts on the same track, bridged into one block, and the next column's contact was one track (0.42 um) off. The bridge to that third contact left a strip 5 nm tall along the block's edge.

The script now stops with an error when a poly contact is one track off a neighbour that has a same-track neighbour of its own. The tracks of the AOI select gates' inputs, the VDD-tied gates of the replica delays and the latch inputs beside RSTB were moved so that such contacts are on the same track or at least two apart. The check is stricter than the deck (it also flagged two places that the deck passed), and with it both decks pass.
