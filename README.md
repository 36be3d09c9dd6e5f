# ludlow-pulse

ludlow-pulse is a biphasic current-mode neural stimulator, a hard macro for an implantable SoC on IHP SG13G2. It
drives a charge-balanced pulse of up to 150 uA into an electrode pair from one 3.3 V supply, with 4.5 V of
compliance from an on-chip doubled rail. Only sg13_hv MOS devices are used. The output stacks are two devices high
and a self-adaption bias holds the middle node of each stack at a mid reference, so no device sees more than one
supply.

```
 VDDL logic pins --> level shifters --> VDD-domain enables ----------------------+
                    phase_watchdog: rests the enables after 60 to 88 us           |
 CLK 5 MHz -------> pump (current-limited doubler, cap_cmim) -------> VPUMP ------+
                    rail_discharge: clamps VPUMP to 2 x VDD when VDD falls        |
 IREF 10 uA ------> dac 4 bit --> sink_mirror + trim --+                          |
                                  +-- copy --> source_mirror on VPUMP             |
                    midrail: VMID = max(VPUMP, WE, CE)/2, replica gate levels     |
                    high_side_driver x2 (capacitively coupled) --> upper PMOS     |
                    hbridge: WE sink, WE source, WE short, CE high, CE low stacks +--> WE, CE --> electrode load
```

In the cathodic phase the working electrode (WE) sinks the DAC current through the sink mirror while the counter
electrode (CE) is switched to VPUMP. In the anodic phase WE sources the same current from the source mirror on
VPUMP while CE is switched to ground. The source mirror is fed by a gain-1 copy of the sink mirror's input, so the
DAC cancels between the phases at every code. A 4-bit signed trim scales the sink gain in steps of 0.5%. Between
pulses both electrodes are shorted to ground. A phase watchdog returns the bridge to that rest state when a drive
request outlasts any phase, as a stopped sequencer clock would leave it, and a rail discharge takes VPUMP down with
VDD when the supply is lost. The sequencer (rtl/sequencer.sv) runs the phases from a 10 MHz clock
on the logic supply.

## Results

The figures below come from the run of .ci/run on a clean clone of commit 955c7a7 with an empty HOME, on 8 cores
with nothing else running, with the core drawn and extracted (Magic, capacitance only, fingers joined and coupling
under 1 fF moved to ground) and every other block on schematic transistors with estimated wire loads. The run ended
with exit status 0 after 51 minutes. Its tests passed, signoff/core.toml ended SIGNOFF PASS, and
signoff/stimulator.toml ended SIGNOFF OPEN, because only the rows of the model, the sequencer bench and the
sequencer flow failed, all on the list of open items. Its spec stage took 3,071 s. The same run with CI=true on fresh
clones of commit 80bca36, which changes only documents and a comment, and of commits 498fa25 and 90bdad1, which
change only the temporary folder the Makefile gives KLayout, gave every figure below unchanged and ended with exit
status 0 after 53, 56 and 72 minutes. In the run on 90bdad1 every bench took 13 to 53% more CPU than in the run on
955c7a7 for the same time points, and the startup run at fast, the last to finish, took 2,957 s against 1,934 s.

| Row | Limit | Typical | Slow | Fast | Schematic, cdf3cfb (typ / slow / fast) |
|---|---|---|---|---|---|
| Phase charge error, whole macro (pulse) | at most 5% | 0.69% | 0.37% | 1.24% | 0.60 / 0.26 / 1.15% |
| Cathodic current after trim (pulse) | 142.5 to 157.5 uA | 150.5 uA | 150.3 uA | 151.2 uA | 150.5 / 150.3 / 151.2 uA |
| Charge mismatch after trim (pulse) | at most 1% (0.3% stretch at typical) | 0.068% | 0.050% | 0.172% | 0.188 / 0.051 / 0.322% |
| Supply power, worse phase (pulse) | at most 3.2 mW at typical | 1.79 mW | 1.57 mW | 2.04 mW | 1.76 / 1.54 / 2.00 mW |
| Pump efficiency (pulse) | at least 65% at typical (stretch) | 77.5% | 78.7% | 76.2% | 77.3 / 78.5 / 75.9% |
| Cathodic compliance (compliance) | at least 4.5 V | 6.10 V | 5.48 V | 6.68 V | 6.11 / 5.49 / 6.68 V |
| Anodic compliance (compliance) | at least 4.5 V | 6.10 V | 5.48 V | 6.60 V | 6.04 / 5.48 / 6.61 V |
| Largest device voltage at 3.6 V (stress) | at most 3.9 V | 3.882 V | 3.877 V | 3.855 V | |
| Pump rise to 90% (startup) | at most 5 us | 1.61 us | 1.84 us | 1.39 us | 1.58 / 1.81 / 1.36 us |
| Stray charge up to the first phase (startup) | at most 3 pC | 0.20 pC | 0.23 pC | 0.17 pC | 0.16 / 0.13 / 0.21 pC |
| Source-to-sink mismatch after trim, 20 seeds (mismatch) | at most 1.5% | | 0.381% worst, 2.077% untrimmed | | 0.38% worst |
| Sink current of the core after the DC trim (core) | 142.5 to 157.5 uA | 150.5 uA | 150.3 uA | 151.1 uA | |
| Largest device voltage at 3.6 V, loss of VDD, VDDL held until VDD falls (power_down) | at most 3.9 V (own row) | 3.70 V | 3.73 V | 3.68 V | |
| VPUMP within 1 V of VDD after the loss (power_down) | at most 10 us (own row) | 2.43 us | 2.55 us | 1.98 us | |
| Phase start to rest, enables held (clock_loss) | 30 to 150 us (own row) | 74.0 us | 87.7 us | 60.1 us | |

The stress row's decks are the unforced pulse, the electrodes open, either electrode forced high and low across
every state change, and WE forced through a whole pulse by a wave of 1 us levels, which pulls VPUMP down in the
cathodic phase. Each electrode pin carries 5 pF to ground (2 pF in the deck with the electrodes open). The worst
device at typical and slow is the WE source keeper's side device from drain to source as the anodic phase starts
with WE forced high (3.882 and 3.877 V), and at fast the WE short follower from gate to source in the unforced pulse
(3.855 V).

The drawn core is clean in the kit's DRC deck, matches in LVS, and measures 606.2 um x 642.3 um (0.389 mm2)
(doc/layout.rst, doc/core.png). Its configuration (signoff/core.toml) ended SIGNOFF PASS in the CI run with four
planted faults caught: a DAC cell of the wrong size and a DAC cell steered with the wrong polarity, both by the
core's full-scale row, a mirror dummy tied to a live net, by LVS, and the copy branch drawn and netlisted with 36
fingers, by the balance row. The trimmed DC balance of the core was 0.0127, 0.0013 and 0.0418% at typical, slow and
fast.

Supply current at full scale, extracted core. The phases come from the pulse bench of the CI run. The idle states
come from the supply bench run by `signoff sim signoff/stimulator.toml supply` on commit 7699e89, before the phase
watchdog, the rail discharge and the low copy clamps. The first two add under 0.5 nA and nothing while idle with
the pump off, about 3 uA from VPUMP while the pump runs, and about 4.5 uA during a phase. The clamps' feeds draw
nothing while the electrodes are shorted and 2 to 3 uA each while their electrode lies near or above VDD. VDDL draws 0.05 to
0.09 uA in every state.

| State | Typical | Slow | Fast |
|---|---|---|---|
| Idle, pump off, shorts on (VDD / VDDL) | 48.9 uA / 0.07 uA | 46.9 uA / 0.05 uA | 51.6 uA / 0.09 uA |
| Idle, pump on (VDD / VDDL) | 237.9 uA / 0.07 uA | 220.5 uA / 0.05 uA | 258.6 uA / 0.09 uA |
| Cathodic phase (VDD) | 494 uA | 471 uA | 520 uA |
| Gap (VDD) | 261 uA | 242 uA | 284 uA |
| Anodic phase (VDD) | 543 uA | 523 uA | 567 uA |

An implant idles more than 99% of the time, so the idle current with the pump off sets the average drain. Most of
it is the DAC's full-scale cells, which stay on into the sink mirror's input, and the reference side. The midrail
divider and the VDDF feed add about 10 uA while VPUMP is up, and the VDDL detector 1.2 to 2.8 uA. A power-down mode
is later work.

CPU seconds of each bench and corner in the CI run (retries, the runs repeated after a time step too small, in
parentheses). Both configurations ran at once, and the stress bench ran three decks at a time.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| pulse | 803 (0) | 811 (0) | 775 (0) |
| compliance | 415 (0) | 399 (0) | 296 (1) |
| stress, seven decks | 1,076 (0) | 1,104 (0) | 1,188 (2) |
| startup | 683 (0) | 665 (0) | 1,934 (0) |
| power_down | 84 (0) | 87 (0) | 85 (0) |
| clock_loss | 169 (0) | 172 (0) | 634 (0) |
| core (signoff/core.toml) | 41 (0) | 40 (0) | 43 (1) |
| mismatch, 20 seeds | | 1,874 in all (40 retries) | |

The trim that each balance-based bench runs first is now one staircase run, in which TRIM steps through all sixteen
codes in the cathodic phase, in place of a bisection of five to six runs. The core bench at typical took 25 s with it
against 110 s before, with the same trim code and sink current (`signoff sim signoff/core.toml core`).

Production trim (`make trim` on commit 7699e89, with the earlier bridge and without the watchdog and the discharge,
extracted core): the code that nulls source against sink at 27 C and 3.3 V is 0 at every process corner (tt, ss,
ff, sf, fs). Held from 3.0 to 3.6 V and -20 to 85 C, the DC source-to-sink mismatch stays under 0.084%, and one pulse
on the held rail at the worst condition gives a charge mismatch of at most 0.181% (doc/trim_results.rst). It was
not run again on the final commit.

Crossings (`make crossings` on commit 7699e89, every block on schematic transistors, at the three corners and at
ff 3.0 V 85 C, ss with bcs passives, ff with wcs passives, sf and fs): every block row held except the VDDL sag at
ff, 3.0 V, 85 C, where the detector does not assert with VDDL held at 0.8 V (doc/crossing_results.rst, on the list
of open items; the phase watchdog now ends that case after 63.5 us). The whole target was not run again. The new
block benches ran on their own: phase_watchdog at the eight settings (timeout 59.7 to 87.1 us), rail_discharge at the
eight settings (every row met), and vddl_detector, whose release over 20 seeds at ss, -20 C, 3.6 V lies between
1.019 and 1.066 V, under the 1.08 V minimum of VDDL.

## Pins

| Pin | Kind | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | logic level of the input level shifters |
| IREF | input | 0.9 to 1.15 V | reference current of 10 uA, sunk by the macro |
| CLK | input | VDDL | pump clock, 5 MHz |
| PUMP_EN, SINK_EN, SOURCE_EN, CE_HIGH, CE_LOW, WE_LOW | input | VDDL | phase enables from the sequencer |
| CODE[3:0] | input | VDDL | amplitude, 10 uA a step |
| TRIM[3:0] | input | VDDL | sink trim, two's complement, -8 to +7 steps of 0.5% |
| VPUMP | output | up to 2 x VDD | pump rail; the production trim holds it from the tester, so a pad on it must take 2 x VDD |
| WE, CE | electrode | 0 to 2 x VDD | electrode pair; at least 5 pF from each pin to ground (pad, ESD and lead), as the stress bench uses; with only the macro's own wiring on the pins, CE forced high as the shorts open fails the 3.9 V device-voltage row at slow and fast |

While VDDL is absent, or has sagged below 0.80 to 1.01 V, the level shifters hold every enable off and the WE and CE
shorts on, so the logic supply may rise after VDD and fall before it, except during a loss of VDD (see the
architecture, Supply sequence). A drive request (SINK_EN, SOURCE_EN or CE_HIGH) held longer than 59 us is ended by
the phase watchdog, which holds every enable at rest until all three requests are low, so a phase must end within 59
us and a tester must read currents within that time. The rail discharge clamps VPUMP to twice VDD when VDD falls in
1 us or more. For a faster loss of VDD, disable the pump and wait about 40 us first.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45 with
its d_cosim Icarus shim, Icarus Verilog, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
run of `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failure is on the list of open items in signoff/pending.

On a fresh machine, the first command runs the main job, the whole macro through one full-scale pulse at the
typical corner with its production trim, and prints its figures. The second passes the tests of the measurement
scripts.

    make pulse
    make test

`make signoff` runs the whole sign-off of both configurations, which is what CI runs (.ci/run, which also installs
the Debian packages and Python packages that it uses). `make layout` draws build/core.gds, and `make all` also
extracts it. `make trim` runs the production trim at the five process corners and writes doc/trim_results.rst.
`make crossings` runs every block bench at the three corners and at the crossings of the specification's ranges
and writes doc/crossing_results.rst. Neither runs in CI.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; core.spice and stimulator.spice wire them up |
| layout/ | the layout script of the core, its picture script and the configuration that extracts it |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | plain decks of the compliance and startup benches, the production trim configuration, and the block benches with their own configuration under benches/blocks |
| scripts/ | the command benches (pulse, stress, mismatch, startup, supply, power_down, clock_loss, core, trim), the measurement code they share, the finger merge of the extraction and the results table generator |
| tests/ | tests of the measurement code; tests/faults holds the planted faults |
| signoff/ | the two sign-off configurations, the copied specification limits and the list of open items |
| doc/ | architecture, design review, design failures, layout, trim and crossing records |
