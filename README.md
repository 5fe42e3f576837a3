# if_filter

if_filter is the self-tuned channel filter of a low-IF GPS L1 / BeiDou B1
receiver in SKY130. It is a fourth-order 1 dB-ripple Chebyshev band-pass
centred on 4.092 MHz, built from two staggered, fully differential Tow-Thomas
biquads, with a -3 dB bandwidth of 2.046 MHz in narrow mode (L1) and
4.092 MHz in wide mode (B1). Every integrating capacitor is 59 fixed MIM units
and a 6-bit binary array. A replica integrator with the same op-amp, resistor
unit and array integrates the reference for two periods of the 16.368 MHz
clock, a window of two auto-zeroed comparators compares its step with a
ladder on the reference, and the controller tuning_ctrl moves the shared
code until the step lies inside the window. The centre then holds within 5%
over process, 1.62 to 1.98 V and -40 to 85 C.

```
 INP/INN --> biquad_low --> biquad_high --> OUTP/OUTN
               ^   ^           ^   ^
        WIDE --+   +-- CODE[5:0] --+--------------------+
                                                        |
 REFP/REFN --> replica --> window --> ABOVE/BELOW --> tuning_ctrl <-- CLK, RST_N
                 ^                                       |
                 +------ RESET, RUN, CODE <-- STROBE ----+
 bias (beta multiplier with start-up) and vcm (VDD/2) feed every block
```

## Results

RESULTS_TABLE

## Running it

The main job at typical, the filter tuning itself from reset and then its
response (`signoff sim` of the tuned and whole benches at tt):

    make typical

The tests, as CI runs them (measurement-script tests, then `signoff run` on
every configuration in `signoff/`):

    make test

The project needs these tools on PATH: `signoff` (the project's sign-off
command), ngspice 45 with d_cosim, Verilator, tclsh 8.6 and GNU make, with the
SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses
and runs `make test`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed, with its reason, in `signoff/pending`.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | signal from the mixer, common mode at VDD/2, source impedance up to 1 k per side |
| OUTP, OUTN | out | filtered signal, up to 400 mVpp differential, common mode at VDD/2, load up to 1 pF per side and 50 k differential |
| REFP, REFN | in | reference, 1.2 V differential centred on VDD/2, source impedance at most 75 ohm up to 16 MHz |
| VCM | out | VDD/2 for the preceding stage and the reference, high-impedance loads only |
| WIDE | in | 0 narrow (GPS L1), 1 wide (BeiDou B1) |
| CODE[5:0] | in | capacitor code from tuning_ctrl |
| RESET, RUN, STROBE | in | replica reset, replica input connect, comparator latch clock, from tuning_ctrl |
| ABOVE, BELOW | out | replica step above or below the window |

tuning_ctrl takes CLK (16.368 MHz) and RST_N, and drives CODE[5:0], RESET,
RUN, STROBE and SETTLED.

RST_N must be held low until the supply, the bias, VCM and the reference
have settled: at least 25 us after the start of a supply ramp of up to
20 us. Released earlier, the unbiased comparators can return neither ABOVE
nor BELOW, and the controller then holds a wrong code until the next reset.

## Documents

- `doc/datasheet.rst` holds the datasheet with its curves.
- `doc/design_review.rst` lists the faults found in the plan, their fixes
  and the runs that cover them.
- `doc/failures.rst` records the design failures met while building, with
  cause and fix.
