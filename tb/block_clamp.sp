Haclamp block_clamp: clamp drain voltage at 1 A with the gate at the drain
.include ../cells/clamp.spice

* 1 A forced into the drain, gate on the drain node
iforce 0 d dc 1
xdut d d 0 0 clamp

.control
set num_threads=1

* step the current up to 1 A so each point starts from the last
dc iforce 0.01 1 0.01
meas dc clamp_vds find v(d) at=1
.endc
.end
