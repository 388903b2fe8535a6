* HBM tester network, 2 kV
* 100 pF through 1.5 kohm, with the series inductance that gives a 2 ns rise into a short as the
* model's HBM sweep solves it (hbm_inductance of model/extract.py). That network peaks at 1.30 A
* into a short at 2 kV.
.param hbm_farads = 100e-12
.param hbm_ohms = 1.5e3
.param hbm_henries = 1.4869e-6
.param hbm_charge = 2000
