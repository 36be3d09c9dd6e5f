# ludlow-pulse

ludlow-pulse is a biphasic current-mode neural stimulator, a hard macro for an implantable SoC on IHP SG13G2. It
drives a charge-balanced pulse of up to 150 uA into an electrode pair from one 3.3 V supply, with 4.5 V of
compliance from an on-chip doubled rail. Only sg13_hv MOS devices are used. The output stacks are two devices high
and a self-adaption bias holds the middle node of each stack at a mid reference, so no device sees more than one
supply.

```
 VDDL logic pins --> level shifters --> VDD-domain enables ----------------------+
 CLK 5 MHz -------> pump (current-limited doubler, cap_cmim) -------> VPUMP ------+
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
pulses both electrodes are shorted to ground. The sequencer (rtl/sequencer.sv) runs the phases from a 10 MHz clock
on the logic supply.

## Results

The figures below come from the schematic (every block on transistors, estimated wire loads, no layout yet), from
the one run of .ci/run on a clean clone of commit cdf3cfb with an empty HOME, on 8 cores. Signoff took 5,217 s and
ended SIGNOFF OPEN. The later commits change documents and tests only.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Phase charge error, whole macro (pulse) | at most 5% | 0.60% | 0.26% | 1.15% |
| Cathodic current after trim (pulse) | 142.5 to 157.5 uA | 150.5 uA | 150.3 uA | 151.2 uA |
| Charge mismatch after trim (pulse) | at most 1% (0.3% stretch at typical) | 0.188% | 0.051% | 0.322% |
| Supply power, worse phase (pulse) | at most 3.2 mW | 1.76 mW | 1.54 mW | 2.00 mW |
| Pump efficiency (pulse) | at least 65% (stretch) | 77.3% | 78.5% | 75.9% |
| Trim code found (pulse) | | 0 | 0 | 0 |
| Cathodic compliance (compliance) | at least 4.5 V | 6.11 V | 5.49 V | 6.68 V |
| Anodic compliance (compliance) | at least 4.5 V | 6.04 V | 5.48 V | 6.61 V |
| Source-to-sink mismatch after trim, 20 seeds (mismatch) | at most 1.5% | | 0.38% worst, 1.86% untrimmed | |
| Largest device voltage at 3.6 V (stress) | at most 3.9 V | 3.78 V | 3.99 V, open | 3.81 V |
| Pump rise to 90% (startup) | at most 5 us | 1.58 us | 1.81 us | 1.36 us |
| Stray charge up to the first phase (startup) | at most 3 pC | 0.16 pC | 0.13 pC | 0.21 pC |

The overstress row is open at slow. With WE forced low through 1 kohm, the bridge's WE source stacked PMOS sees
3.99 V from drain to well for about 10 ns after SOURCE_EN falls, because the source mirror keeps charging src
until its high-side driver has turned it off. At typical and fast the worst device is the output load of the
SINK_EN level shifter in the gap (3.78 and 3.81 V). The scan covers all 329 MOS of the macro at a 2 ns step.

At slow the twenty mismatch seeds trimmed to within 0.38%, from up to 1.86% untrimmed, with trim codes from -3 to
+2. After 200 us of idle with the pump off the startup bench left VPUMP at 2.93 V and VMID at 1.46 V at typical.
The bottom-plate load of 0.75 pF on each flying capacitor takes about 80 uW at 3.3 V by arithmetic, which
accounts for the drop of pump efficiency from the 82.3% of the previous CI run at typical.

The pulse bench took 1,383 s of CPU at typical, 1,412 s at fast and 3,078 s at slow, each with its trim (six or
seven DC balance runs, one pulse on the held rail and one pulse with the pump working). The stress bench took
1,313, 1,283 and 3,049 s and the startup bench 1,277, 1,272 and 2,908 s. Runs that stop with a time step too
small are repeated under the next integration setting. In this run that happened to the DC balance runs of the
trim at fast and of the mismatch seeds (up to eight times for one seed, whose bench then took 779 s) and to the
compliance decks at typical and slow. Every bench gave its figures at every corner.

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
| WE, CE | electrode | 0 to 2 x VDD | electrode pair |

While VDDL is absent the level shifters hold every enable off and the WE and CE shorts on, so the logic supply may
rise after VDD and fall before it.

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
| scripts/ | the command benches (pulse, stress, mismatch, startup, supply, power_down, core, trim), the measurement code they share, the finger merge of the extraction and the results table generator |
| tests/ | tests of the measurement code; tests/faults holds the planted faults |
| signoff/ | the two sign-off configurations, the copied specification limits and the list of open items |
| doc/ | architecture, design review, design failures, layout, trim and crossing records |
