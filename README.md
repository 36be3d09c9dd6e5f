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
the one run of .ci/run on a clean clone of commit 2c80fc6, with the circuits and benches of this commit, on 8
cores, which took 6,277 s in signoff and ended SIGNOFF FAIL. The startup bench at fast stopped with a time step
too small under every integration setting, and the pump rise and startup rows were not yet in signoff/pending;
they were put there after that run.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Phase charge error, whole macro (pulse) | at most 5% | 0.58% | 0.24% | 1.12% |
| Cathodic current after trim (pulse) | 142.5 to 157.5 uA | 150.6 uA | 150.3 uA | 151.2 uA |
| Charge mismatch after trim (pulse) | at most 1% (0.3% stretch at typical) | 0.165% | 0.037% | 0.262% |
| Supply power, worse phase (pulse) | at most 3.2 mW | 1.66 mW | 1.46 mW | 1.88 mW |
| Pump efficiency (pulse) | at least 65% (stretch) | 82.3% | 83.2% | 81.1% |
| Trim code found (pulse) | | 0 | 0 | 0 |
| Cathodic compliance (compliance) | at least 4.5 V | 6.11 V | 5.49 V | 6.68 V |
| Anodic compliance (compliance) | at least 4.5 V | 6.10 V | 5.48 V | 6.61 V |
| Source-to-sink mismatch after trim, 20 seeds (mismatch) | at most 1.5% | | 0.38% worst, 1.86% untrimmed | |
| Largest device voltage at 3.6 V (stress) | at most 3.9 V | no value, open | 4.00 V, open | no value, open |
| Pump rise to 90% (startup) | at most 5 us | 1.58 us | 1.81 us | no value, open |
| Stray charge up to the first phase (startup) | at most 3 pC | 0.16 pC | 0.13 pC | no value, open |

The stress bench at typical and fast stops in its run with WE forced, with a time step too small under all seven
integration settings, so the overstress row has no value there. At slow the worst is 4.00 V from drain to well of
the source mirror's output cascode while CE is forced in the anodic state, so the row stays open. An earlier run
at typical (before the VDDL detector got its own cell and the WE source keeper its shield) gave 4.00 V, the
drain-source voltage of the same cascode while WE is forced through 1 kohm in the anodic state, and 3.92 V at the
end of the cathodic phase of the unforced pulse. The block bench of the hbridge with the real mirrors shows 4.11 V on the
same cascode at ff at the anodic edge after WE was forced in the gap, because src dips about 0.5 V below VMID for
some 50 ns while the mirror current arrives through the bounded turn-on of the high-side driver.

At slow the twenty mismatch seeds trimmed to within 0.38%, from up to 1.86% untrimmed, with trim codes from -3 to
+2. After 200 us of idle with the pump off the startup bench left VPUMP at 2.93 V and VMID at 1.46 V at typical.

The pulse bench took 1,680 s of CPU at typical, 1,790 s at fast and 3,300 s at slow, each with its trim (six or
seven DC balance runs, one pulse on the held rail and one pulse with the pump working). A pump clock edge costs
the solver 100 to 160 time points, so a pulse transient of 58 us takes 60,000 or more. Many runs still stop
with a time step too small at an edge and are repeated under another integration setting, which costs a mismatch
seed 250 to 510 s of CPU.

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
its d_cosim Icarus shim, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run of `signoff run`
whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is on the
list of open items in signoff/pending.

On a fresh machine, the first command runs the main job, the whole macro through one full-scale pulse at the
typical corner with its production trim, and prints its figures. The second passes the tests of the measurement
scripts.

    make pulse
    make test

`make signoff` runs the whole sign-off, which is what CI runs (.ci/run).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; core.spice and stimulator.spice wire them up |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | plain decks of the compliance and startup benches, and block benches under benches/blocks |
| scripts/ | the command benches (pulse, stress, mismatch, startup) and the measurement code they share |
| tests/ | tests of the measurement code |
| signoff/ | the sign-off configuration, the copied specification limits and the list of open items |
| doc/ | design review, design failures |
