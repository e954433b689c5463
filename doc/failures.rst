Design failures
===============

Each failure met while the tap was brought up, with its cause and its fix. Runs are schematic
simulations at tt unless a corner is named.

Trim memory at code 15
----------------------

The first trim switches (0.42 to 1 um) left 8 % of the previous sample on the bus after the
0.4 ns reset at trim code 15. That first-order memory hid about a fifth of the trim range and
would have added group delay at high codes. The switches were scaled with their capacitors
(0.5 to 4 um), and the bus reset nfet was widened to 8 um. In the array block deck the residue
is now 0.4 % at tt and 0.8 % at ss.

Bus reset held for half a slot
------------------------------

The first whole-tap tone run gave a gain of -16.5 dB. It had picked up an unfinished clock-driver
netlist whose bus reset drive stayed high for about 5.6 ns of every slot instead of 0.4 ns, so the
bus sat on VREF for most of each read window. With the finished clock drivers, which open and
close the reset from taps of the same delay chain as the windows, the same run gives +2.39 dB.
A reset drive of that kind fails the gain rows at every corner.

Whole-tap simulation far slower than planned
--------------------------------------------

The first tone run took 13 CPU minutes for 1 us at tt, against the plan's 0.7 us per CPU
minute at ss. A 50 ps print step capped every time step at 50 ps, and about 21,700 time points a
microsecond remained after that cap was lifted, each costing about 20 ms for some 450 BSIM4
instances. The benches now use a 0.5 ns print step, KLU and a relative tolerance of 2e-3, which
moved the tone figures by 0.01 dB (gain) and 0.8 dB (HD3) at tt. The rest of the gap is taken up
in the clock drivers, whose delay chain accounts for most of the time points.
