Haclamp block_pad_diodes_esd: zero-bias pad capacitance of the kit's ESD diodes alone
.include ../cells/pad_diodes_esd.spice

* pad at 0 V through 50 ohm, both rails grounded
vpad bias 0 dc 0 ac 1
rpad bias PAD 50
xdut PAD 0 0 pad_diodes_esd

.options method=gear reltol=1e-4 abstol=1e-15
.control
set num_threads=1
ac lin 1 1meg 1meg
let admittance = -i(vpad)/v(pad)
let esd_cap_pf = imag(admittance)/(2*pi*real(frequency))*1e12
echo "esd_cap_pf = $&esd_cap_pf"
.endc
.end
