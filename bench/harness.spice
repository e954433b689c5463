* pins of the tap as the weighting stage and its drivers see them

* newton converges to a reltol of 1e-4, and every deck sets xtrtol=40 so that the time step follows a
* truncation tolerance of 4e-3 (trtol x reltol). a reltol of 2e-3 in newton set the tone bench's hd3 at
* tt (-55 dbc against -72 dbc), and xspice would otherwise force trtol to 1 and triple the time points.
* bypass reuses a device's last evaluation while its terminals stay within those tolerances, which saves
* about a quarter of a run. the charge tolerance stays at its default, because 5e-14 halved the time
* points but set hd3 at ss, code 7 (-52 against -59 dbc)
.options klu reltol=1e-4 bypass=1

* a code outside its range would put a level other than VDD or VSS on the code pins, so the run
* stops before it simulates
.csparam code={code} trim={trim}
.control
if code < 0 | code > 7 | code ne floor(code)
  echo "Error: delay code $&code is not a whole number from 0 to 7"
  quit 1
end
if trim < 0 | trim > 15 | trim ne floor(trim)
  echo "Error: trim code $&trim is not a whole number from 0 to 15"
  quit 1
end
.endc

vdd vdd 0 {vdd}
vcode code 0 {code}

* signal through the source impedance
rsrcp sigp inp 100
rsrcn sign inn 100

* clock through 50 ohm with 100 ps edges
vclock clocksource 0 pulse(0 {vdd} 0 100p 100p {6.25n-100p} 12.5n)
rclock clocksource clk 50

* bias current into the diode
ibias vdd ibias 20u

* static codes
vdelay2 delay2 0 {vdd*floor(code/4)}
vdelay1 delay1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vdelay0 delay0 0 {vdd*(code-2*floor(code/2))}
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* reset released in the middle of the first low phase of the clock, which the sequencer's timing
* requires, so its first slot begins at the fourth rising edge (37.5 ns)
vreset rst_n 0 pwl(0 0 9.325n 0 9.425n {vdd})

xdut vdd 0 inp inn outp outn clk ibias delay2 delay1 delay0 trim3 trim2 trim1 trim0
+ test tpath2 tpath1 tpath0 rst_n olatap

* weighting stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p
