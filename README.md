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

The figures below come from the one run of .ci/run on a clean clone of commit 2d91334 with an empty HOME, on 8
cores, with the core drawn and extracted (Magic, capacitance only, fingers joined and coupling under 1 fF moved to
ground) and every other block on schematic transistors with estimated wire loads. The run took 4,111 s (68.5 minutes; the configuration of the core took 688 s beside it), and the
two configurations ended SIGNOFF PASS (core) and SIGNOFF OPEN (stimulator, 10 of 17 items passed, every failure on the list of open items). The later commits change documents, open items, the trim and crossing targets
with their table generator and its tests, how .ci/run keeps the log of a configuration whose sign-off fails, and a
parameter name in the balance module; the cells, layout and bench decks are those of 2d91334. The schematic column repeats the CI run on commit cdf3cfb,
before the bridge repairs and the drawn core, for comparison only.

| Row | Limit | Typical | Slow | Fast | Schematic, cdf3cfb (typ / slow / fast) |
|---|---|---|---|---|---|
| Phase charge error, whole macro (pulse) | at most 5% | 0.67% | 0.36% | 1.21% | 0.60 / 0.26 / 1.15% |
| Cathodic current after trim (pulse) | 142.5 to 157.5 uA | 150.5 uA | 150.3 uA | 151.2 uA | 150.5 / 150.3 / 151.2 uA |
| Charge mismatch after trim (pulse) | at most 1% (0.3% stretch at typical) | 0.060% | 0.050% | 0.159% | 0.188 / 0.051 / 0.322% |
| Supply power, worse phase (pulse) | at most 3.2 mW | 1.76 mW | 1.54 mW | 2.00 mW | 1.76 / 1.54 / 2.00 mW |
| Pump efficiency (pulse) | at least 65% (stretch) | 77.3% | 78.5% | 75.9% | 77.3 / 78.5 / 75.9% |
| Cathodic compliance (compliance) | at least 4.5 V | 6.10 V | 5.48 V | 6.68 V | 6.11 / 5.49 / 6.68 V |
| Anodic compliance (compliance) | at least 4.5 V | 6.10 V | 5.48 V | 6.61 V | 6.04 / 5.48 / 6.61 V |
| Largest device voltage at 3.6 V (stress) | at most 3.9 V | 4.66 V, open | 4.74 V, open | 4.58 V, open | see below |
| Pump rise to 90% (startup) | at most 5 us | 1.60 us | 1.83 us | 1.38 us | 1.58 / 1.81 / 1.36 us |
| Stray charge up to the first phase (startup) | at most 3 pC | 0.33 pC | 0.39 pC | 0.27 pC | 0.16 / 0.13 / 0.21 pC |
| Source-to-sink mismatch after trim, 20 seeds (mismatch) | at most 1.5% | | 0.47% worst, 2.30% untrimmed | | 0.38% worst |
| Sink current of the core after the DC trim (core) | 142.5 to 157.5 uA | 150.5 uA | 150.3 uA | 151.1 uA | |

The overstress row is open on the extracted core. With the electrodes open or an electrode forced high, some of the
bridge's followers engage late at a state change on the drawn wiring, and a keeper or sensing device sees 4.3 to
4.7 V for a few ns. The first repaired bridge gave 3.815, 3.836 and 3.854 V at typical, slow and fast on the schematic (`signoff sim
... stress` before the layout; the later changes for the drawn wiring were not run on the schematic), so the fault
lies in the timing of the followers on the drawn wiring. The
three attempts on it are recorded in doc/failures.rst, and the row stays on the list of open items.

The drawn core is clean in the kit's DRC deck, matches in LVS, and measures 565.2 um x 620.5 um (0.351 mm2) (doc/layout.rst, doc/core.png).
Its configuration (signoff/core.toml) ended SIGNOFF PASS, with its three planted faults caught: a DAC cell of the
wrong size and a DAC cell steered with the wrong polarity, both by the core's full-scale row, and a mirror dummy
tied to a live net, by LVS.

Supply current at full scale, extracted core. The phases come from the pulse bench of the CI run. The idle states
come from the supply bench run by `signoff sim signoff/stimulator.toml supply` on commit 7699e89, whose cells equal
those of 2d91334, because the whole sign-off does not run a bench that no row uses. VDDL draws 0.05 to 0.09 uA in
every state.

| State | Typical | Slow | Fast |
|---|---|---|---|
| Idle, pump off, shorts on (VDD / VDDL) | 48.9 uA / 0.07 uA | 46.9 uA / 0.05 uA | 51.6 uA / 0.09 uA |
| Idle, pump on (VDD / VDDL) | 237.9 uA / 0.07 uA | 220.5 uA / 0.05 uA | 258.6 uA / 0.09 uA |
| Cathodic phase (VDD) | 480 uA | 460 uA | 504 uA |
| Gap (VDD) | 252 uA | 235 uA | 272 uA |
| Anodic phase (VDD) | 534 uA | 515 uA | 557 uA |

An implant idles more than 99% of the time, so the idle current with the pump off sets the average drain. Most of
it is the DAC's full-scale cells, which stay on into the sink mirror's input, and the reference side. The midrail
divider and the VDDF feed add about 10 uA while VPUMP is up, and the VDDL detector 1.2 to 2.8 uA. A power-down mode
is later work.

CPU seconds of each bench and corner in the CI run (retries, the runs repeated after a time step too small, in
parentheses). During its first 35 minutes the trim and block configurations ran beside it at the lowest priority,
and during its last 8 minutes the supply and power_down benches, so its wall time is an upper bound. It is over the
60-minute target, because each pumped bench at slow takes 34 to 48 minutes of CPU.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| pulse | 1,016 (0) | 2,588 (2) | 1,003 (0) |
| compliance | 597 (0) | 2,278 (2) | 583 (1) |
| stress, six decks three at a time | 1,258 (0) | 2,854 (1) | 1,123 (1) |
| startup | 835 (0) | 2,061 (0) | 759 (0) |
| core (signoff/core.toml) | 110 (0) | 182 (3) | 106 (0) |
| supply (signoff sim, commit 7699e89) | 188 (0) | 507 (0) | 196 (0) |
| power_down (signoff sim, commit 7699e89) | 87 (0) | 245 (0) | 88 (0) |

Production trim (`make trim` on commit 7699e89, whose cells equal those of 2d91334, extracted core): the code that
nulls source against sink at 27 C and 3.3 V is 0 at every process corner (tt, ss, ff, sf, fs). Held from 3.0 to
3.6 V and -20 to 85 C, the DC source-to-sink mismatch stays under 0.084%, and one pulse on the held rail at the
worst condition gives a charge mismatch of at most 0.181% (doc/trim_results.rst).

Crossings (`make crossings` on the same commit, every block on schematic transistors, at the three corners and at
ff 3.0 V 85 C, ss with bcs passives, ff with wcs passives, sf and fs): every block row holds except the VDDL sag at
ff, 3.0 V, 85 C, where the detector does not assert with VDDL held at 0.8 V (doc/crossing_results.rst, on the list
of open items). The pump rises in 3.79 us at ff with wcs passives on its block bench, and the bridge's block-level
compliance is at least 5.47 V.

The mismatch bench ran 20 seeds at slow on the extracted core, where the specification asks only for the schematic, 5,311 s of CPU in all (180 to 612 s a seed, 41 retries), with trim codes from -4 to +2. Loss of VDD (bench power_down, VDD to 0 in 1 us with the pump
running) left VPUMP at 5.13, 4.42 and 5.50 V 1 us after VDD began to fall, and 4.01, 3.75 and 4.13 V after 10 us, at typical, slow and fast, with up to 5.10, 4.42 and 5.47 V across a device (`signoff sim signoff/stimulator.toml power_down` on commit 7699e89, whose cells equal those of 2d91334; the whole sign-off does not run this bench, because no row uses it); no discharge circuit is built, and the item stays open.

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

While VDDL is absent, or has sagged below 0.80 to 1.01 V, the level shifters hold every enable off and the WE and
CE shorts on, so the logic supply may rise after VDD and fall before it. A drive request (SINK_EN, SOURCE_EN or
CE_HIGH) held longer than 59 us is ended by the phase watchdog, which holds every enable at rest until all three
requests are low, so a phase must end within 59 us and a tester must read currents within that time. The rail
discharge clamps VPUMP to twice VDD when VDD falls in 1 us or more. For a faster loss of VDD, disable the pump and
wait about 40 us first.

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
