# OTA1 layout latch-up rule

Seen: the first OTA1 layout had 28 LU.a errors in the kit's KLayout deck.

Cause: inside an 80 um wide n-well, P+ diffusion lay more than 20 um from an N tie, even with a full
guard ring around the group.

Fix: tap lines run across each ring between every pair of device rows. The deck then reports no
error.
