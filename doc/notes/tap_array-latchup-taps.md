# tap_array: diffusion too far from its tap

The first rows carried their substrate or well tap above their channel of stripe tracks. In the bias mirror row, ten tracks over 10 um tall devices put the far end of each diffusion about 19 um from the tap, and Magic reported LU.2 and LU.3 (a diffusion more than 15 um from a tap) on 86 shapes.

Each row's tap strip now runs on li just over its devices, 0.6 um above the tallest diffusion and under the stripes' m1, with its only contact at the row's left end. No diffusion is then further from a tap than the tallest device is high, 10 um.
