* Clamp bus resistance at 27 C, estimates until the clamp is drawn
* 0.22 ohm on each bus is 0.3 V at 1 A and 125 C through the metal temperature coefficient.
.param rbus_vdd = 0.22
.param rbus_return = 0.22
