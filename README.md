# olatap

olatap is a baseband true-time-delay tap for the self-interference canceller of a full-duplex
receiver, built on SKY130. Each side of the differential input is buffered by an nfet source
follower and sampled in turn onto eight paths of two MIM capacitors. A path charges both
capacitors in parallel between the buffered input and the common-mode reference VREF, holds
them, and d slots later reads them stacked in series on VREF, which doubles the held signal
and keeps the common mode. The delay runs from 12.5 ns to 87.5 ns in steps of one 12.5 ns
slot of the 80 MHz clock, with passive gain from the stacking.

```
            +--------------+     +-------------------------------+     +-----------+
 INP ------>| olatap_inbuf |--ap->|          olatap_array         |-busp->| outbuf   |---> OUTP
            +--------------+     |  8 paths a side, 2 x 1 pF MIM  |  |  +-----------+
 INN ------>| olatap_inbuf |--an->|  charge in parallel, read      |-busn->| outbuf   |---> OUTN
            +--------------+     |  stacked on VREF               |  |  +-----------+
                  ^ nbias        +-------------------------------+  |
 IBIAS --> olatap_bias --vref-------------^          ^ ch/rd/rs     olatap_trim x2
            (mirrors, replica)                       |              (TRIM[3:0])
 CLK ----> olatap_clkdrv --sclk--> olatap_seq (SystemVerilog, one-hot rings)
                  ^----------- ce[7:0], re[7:0] ----'   DELAY[2:0] TEST TPATH[2:0] RST_N
```

## Results

RESULTS_TABLE

## Running it

Two commands do everything on a machine that has the tools below; they install the Python
packages that the project imports (requirements.txt) on first use.

| Command | What it does |
|---|---|
| `make sim` | The main job: builds the sequencer, runs the tone and delay benches at tt with delay code 4, prints the gain and delay figures, and writes build/sim/tone.png (output against input). |
| `make check` | The tests (`pytest`) and then `signoff run` on each configuration in signoff/. |

`.ci/run` installs what the machine lacks, calls `make check`, prints signoff/pending, and fails
on SIGNOFF FAIL or ERROR.

Other targets: `make rtl` (the Verilator library of the sequencer for ngspice's d_cosim, in
build/rtl), `make testmode` (the test-mode agreement run, outside CI), `make clean`.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs every bench at the corners and holds each figure to the specification's limits in signoff/olatap.limits.toml. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. |
| ngspice 45 | Every circuit simulation, with XSPICE d_cosim for the sequencer |
| Verilator | Builds the sequencer for d_cosim (`ngspice vlnggen`) |
| SKY130 (sky130A) | Device models under $PDK_ROOT |
| Python 3 with numpy, scipy, matplotlib, pytest | Measurements (olatap/), plots and tests |

## Benches

Benches are plain ngspice decks in bench/ that include the top cell spice/olatap.spice and the
harness bench/harness.spice. The harness feeds each input through 100 Ω, the clock through 50 Ω
with 100 ps edges, 20 µA into IBIAS, the codes as static pins, and loads each output with
0.5 pF. The Python post scripts in olatap/ read the run's waveforms and print the figures.

| Bench | Stimulus | Figures |
|---|---|---|
| tone | 5 MHz, 400 mVpp differential, 0.4 µs coherent window after 0.2 µs | gain_db, hd3_dbc, power_mw, gap_margin_ns |
| delay | 15 tones of 20 mVpp on a 312.5 kHz grid to 20 MHz, none on another's 10 MHz image, 3.2 µs window after 0.3 µs | gd_ripple_ns, delay_error_ns, gap_margin_ns |
| spur | 3 MHz, 400 mVpp, 1 µs window after 0.2 µs, mismatch samples | image_dbc, offset_spur_dbc |
| noise | static .noise of the track and read configurations | noise_nv and its parts |
| testmode | two DC levels in use and then with each path alone | in_use_gain_db, testmode_error_db |

The noise figure is an estimate from `.noise` plus sampled kT/C noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The noise bench holds the
floating bus and middle nodes at VREF through noiseless 10 MΩ resistors, which stand in for the
reset in that static bench. The supply power is the average VDD current of the tone bench's
window, with the bias current drawn from VDD. The sequencer's standard cells are not simulated
in ngspice, and their power is not in that figure.

CPU_TABLE

## Documents

- doc/design_review.rst: the design review's findings and what covers each
- doc/failures.rst: design failures met on the way, with cause and fix
- signoff/pending: every row or part of the specification that is not met or not built yet
