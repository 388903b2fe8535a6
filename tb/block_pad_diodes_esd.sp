Haclamp block_pad_diodes_esd: forward drop of the kit's ESD diodes at 1 A
.include ../cells/pad_diodes_esd.spice

* 1 A into or out of the pad, both rails grounded
ipad 0 PAD dc 1
xdut PAD 0 0 pad_diodes_esd

.options method=gear reltol=1e-4
.control
set num_threads=1

* into the pad, through the three diodevdd_4kv
op
let esd_vdd_drop_v = v(pad)
echo "esd_vdd_drop_v = $&esd_vdd_drop_v"

* out of the pad, through the three diodevss_4kv
alter ipad dc = -1
op
let esd_vss_drop_v = -v(pad)
echo "esd_vss_drop_v = $&esd_vss_drop_v"
.endc
.end
