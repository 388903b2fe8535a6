Haclamp block_tgate: transmission gate capacitance at PAD
.include ../cells/tgate.spice

* drive PAD through 50 ohm with CORE open
vpad bias 0 dc 0 ac 1
rpad bias PAD 50
vvdd VDD 0 {3.3 + 0}
rcore CORE 0 1e12
xdut PAD CORE VDD 0 tgate

.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-12
.control
set num_threads=1

* sweep the pad bias at 1 MHz and keep the largest
set largest = 0
foreach bias 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3
  alter vpad dc = $bias
  ac lin 1 1meg 1meg
  let cap = imag(-i(vpad)/v(pad))/(2*pi*real(frequency))*1e12
  echo "pad at $bias V: $&cap pF"
  let previous = $largest
  if cap > previous
    set largest = "$&cap"
  end
end
echo "gate_cap_pf = $largest"
.endc
.end
