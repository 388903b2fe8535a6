* Ring return from VSS_CLAMP to VSS
* The kit's fillers carry no metal between the two wide iovss rails (y 32.5 to 34.5 um), so in a
* ring the clamp's return reaches VSS only at a kit cell that joins them: sg13g2_IOPadIn,
* sg13g2_IOPadVss and sg13g2_IOPadIOVss bridge the gap with Metal3 straps, and sg13g2_Corner
* with every layer. The value takes an sg13g2_IOPadIn one pad site away on one side, its three
* 1.26 um straps (0.055 ohm) at its far edge, reached through 158 um of each wide rail in the
* kit's Metal3 to TopMetal2 (0.285 ohm/mm, 0.090 ohm). The 0.145 ohm is rounded up for the cuts
* between the rail layers down to the straps, which are not counted.
.param rring_return = 0.15
