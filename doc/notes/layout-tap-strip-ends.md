# Divider layout: tap contacts too near the ends of the tap strips

The substrate and n-well tap strips under the rails of divider_front gave 24 licon.7 errors in Magic, all at the left end of a strip. The strips start 0.2 um inside the rail ends and the first contact was centred 0.4 um in, so the tap ran only 0.115 um past the contact along the strip, against the 0.12 um that licon.7 needs in one direction.

The contacts now start 0.45 um from the rail ends and stop 0.45 um before the far end, which leaves 0.165 um of tap past each end contact.
