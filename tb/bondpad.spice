* Bond pad capacitance
* The kit's bondpad model is empty, so the pad benches put this fixed capacitor from PAD to ground.
* bondpad_70x70: 70 x 70 um Metal2 at 18.180 aF/um2 plus 280 um at 34.798 aF/um to substrate (kit Magic tech)
.param cbondpad = 98.8e-15
