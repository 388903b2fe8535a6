Haclamp block_pad_diodes: pad capacitance of the pad diodes alone
.include ../cells/pad_diodes.spice

* drive the pad through 50 ohm
vpad bias 0 dc 0 ac 1
rpad bias PAD 50

* hold VDD at its nominal
vvdd VDD 0 {3.3 + 0}
xdut PAD VDD 0 pad_diodes

.options method=gear reltol=1e-4 abstol=1e-15
.control
set num_threads=1

* read the capacitance at 1 MHz at both ends of the pad range
foreach bias 0 3.3
  alter vpad dc = $bias
  ac lin 1 1meg 1meg
  let admittance = -i(vpad)/v(pad)
  let cap = imag(admittance)/(2*pi*real(frequency))*1e12
  echo "pad at $bias V: $&cap pF"
  if $bias = 0
    set cap_0v = "$&cap"
  else
    set cap_3v3 = "$&cap"
  end
end
echo "diode_cap_pf = $cap_3v3"
echo "diode_cap_0v_pf = $cap_0v"
.endc
.end
