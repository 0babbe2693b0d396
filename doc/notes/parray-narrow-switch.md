# parray: narrow switches weaker than their estimate

At rnom = 1000 ohm the zq replica's MSB leg gave 0.163 of nominal conductance instead of 0.192, so the zq search landed on 18 at tt where the 100 ohm arrays needed 16. The leg lengths subtract the switch's on-resistance from Ron*W = 850 ohm*um, but the MSB switch was only 0.49 um wide, where narrow-width effects make the device much weaker than that.

Switches are now at least 1 um wide. The code law then holds within 1% at rnom of 100, 1000 and 2640 ohm for both arrays.
