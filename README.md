# restap

restap is a trimmed bandgap reference macro for SKY130 (sky130A). It delivers a buffered 1.200 V reference, VREF, and
five taps, VREF/2 to VREF/32, to the capacitor DAC of a 10 to 12-bit SAR converter whose low binary capacitors are replaced
by scaled references. An on-chip search trims VREF against a voltage that the tester forces on PAD_TRIM. The
specification asks for VREF within 4 mV of 1.200 V over -40 to 125 C and a supply of 1.62 to 1.98 V after the search. In
the CI run of commit 028fa49 the extracted macro held it at the three corners without mismatch (3.37 mV at worst) but
not over mismatch: 6 of 30 samples read more than 4 mV, 4.79 mV at worst (section 3). Every block is hand-written SPICE
on the kit's devices, and the search is synthesisable SystemVerilog that runs inside ngspice during the trim bench.

## 1. Block diagram

The core's output VBG is buffered onto VREF, which feeds the tap divider. The trim loop closes through the comparator and
the search logic.

```
 VDD ──┬───────────────┬─────────────────────────────┐
       │               │                             │
  bg_startup ──► bg_core ──VBG──► ref_buffer ──VREF──┴──► tap_divider ──► VREF2 VREF4 VREF8 VREF16 VREF32
  (VBG sense,    Banba core,  │   folded cascode,  │
   kick)         pnp 3:78,    │   NMOS input       │
                 bg_opamp,    │                    │
                 bg_trim      ref_decap 4 pF       ref_decap 20 pF (dominant pole)
                    ▲ CODE[5:0]                    │
                    │                              ▼
 FUSE[5:0] ──► trim_search ◄── decision ── trim_cmp (swap switches, preamp, latch) ◄── PAD_TRIM
 CLK, RST_N,        │                                                                  (tester 1.2028 V, 1 kohm)
 TRIM_EN ───────────┴──► TRIM_CODE[5:0], TRIM_DONE, TRIM_FAIL
```

The blocks are listed below, one file each in `cells/` and `rtl/`.

| Block | File | Circuit |
|---|---|---|
| bg_core | cells/bg_core.spice, drawn by layout/bg_core.tcl | Banba core, pnp_05v5_W3p40L3p40 at 3:78 in a 9 x 9 centroid inside 40 dummies, R1 and R4 of res_high_po_1p41 units in one interdigitated row, Rout of res_high_po_0p35 pairs, cascoded 80/20 lvt PMOS mirror with M3's drain held at M1's |
| bg_opamp | cells/bg_opamp.spice | Two-stage Miller op-amp, nfet_01v8_lvt pair, PMOS second stage from VDD, 6 pF Miller capacitor |
| bg_trim | cells/bg_trim.spice | Six binary res_high_po segments at the VSS end of Rout with scaled NMOS switches |
| bg_startup | cells/bg_startup.spice | VBG sense, kick into node A and the mirror gates, release fading into 1 pF |
| ref_buffer | cells/ref_buffer.spice | Folded cascode in unity gain, NMOS input pair, 240 uA tail, cascoded bias sinks |
| ref_decap | cells/ref_decap.spice | 20 pF on VREF and 4 pF on VBG of cap_mim_m3_1 |
| tap_divider | cells/tap_divider.spice | 32 res_high_po units of 112 um^2, 32 uA |
| trim_cmp | cells/trim_cmp.spice | Swap switches, resistor-loaded preamp, regenerative and SR latch |
| restap | cells/restap.spice | Top level |
| trim_search | rtl/trim_search.sv | Two-pass binary search with swap, 7-bit average and TRIM_FAIL |
| restap_model | rtl/restap_model.sv | Real-number model of the macro for chip-level simulation, around the search's own RTL |

## 2. Pins

The macro has the pins below. Digital pins are 1.8 V CMOS on the same supply.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | output | 1.200 V after trim |
| VREF2 to VREF32 | output | VREF/2 to VREF/32, unbuffered |
| PAD_TRIM | analog input | Trim target, forced by the tester |
| TRIM_EN | input | Trim mode, which powers the comparator and runs the search after reset |
| CLK, RST_N | input | Trim clock (100 kHz) and active-low reset |
| FUSE[5:0] | input | Trim code in normal mode |
| TRIM_CODE[5:0] | output | Averaged code for the fuse block |
| TRIM_DONE, TRIM_FAIL | output | Search finished, and result not to be fused |

## 3. Results

The figures below come from the CI run of commit 028fa49 on 2026-12-25 (`.ci/run` on a clean clone, empty HOME), in
which every macro bench simulated the drawn and extracted bg_core with the other blocks as schematics. Each is the
worst over the corners, crossings and mismatch samples that the row covers. The corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, high resistor and capacitor corner) and ff_hot (1.98 V, 125 C), a crossing is a corner at 1.62 or 1.98 V
and -40 or 125 C, and a sample is one fixed-seed mismatch draw.

That run ended SIGNOFF OPEN for the macro: the items that failed, the headline over mismatch and the slope spread,
are listed in `signoff/pending`. The drawn core's own run ended SIGNOFF PASS.

| Row | Limit | Extracted | Worst at |
|---|---|---|---|
| VREF after the search, typical (function_tt) | 1.196 to 1.204 V | 1.2027 V | tt |
| VREF after the search, 10 samples a corner | 1.196 to 1.204 V | 1.2012 to 1.2035 V | ff_hot |
| Drift, box method | 100 ppm/C | 25.2 ppm/C | ff_hot |
| Drift, 10 samples a corner | 100 ppm/C | 34.5 ppm/C | ss_cold |
| Tap error, 30 samples a corner | 1 mV | 0.62 mV | ff_hot |
| PSRR at VREF, 1 kHz | 40 dB | 64.6 dB | ff_hot |
| Recovery after a 0.5 pF load | 70 ns | 38.0 ns | ss_cold |
| Start-up within 1 % after a 10 us ramp | 20 us | 15.8 us | ss_cold |
| Buffer phase margin | 45 deg | 77.6 deg | ff_hot |
| Core loop phase margin | 45 deg | 50.4 deg | ff_hot |
| Supply current, comparator off | 520 uA | 356.4 uA | tt |
| Drift, stretch | 40 ppm/C | 23.9 ppm/C | tt |
| VREF after the search, stretch | 1.198 to 1.202 V | 1.2035 V, 19 of 30 outside | ff_hot |

The headline of the specification, VREF within 4 mV of 1.200 V from -40 to 125 C after the search, is met at the
three corners without mismatch and missed by 6 of the 30 mismatch samples, as follows. The rows over the
specification's supply and temperature range run at the twelve crossings.

| Row | Limit | Extracted | Worst at |
|---|---|---|---|
| Headline error, typical (headline) | 4 mV | 3.37 mV | ss_cold |
| Headline error, 10 samples a corner (headline_mismatch) | 4 mV | 4.79 mV, unmet, 6 of 30 over | tt |
| Headline error, stretch (headline_stretch) | 2 mV | 4.79 mV, every sample over | tt |
| Slope of VREF after the search, sigma of 30 samples (slope_sigma) | 4 ppm/C | 8.08 ppm/C, unmet | tt |
| Line regulation, 1.62 to 1.98 V (line_regulation) | 0.5 mV | 0.27 mV | ff_hot, 125 C |
| PSRR at VREF, 1 kHz (psrr_range) | 40 dB | 54.9 dB | ff_hot, 125 C, 1.62 V |
| Load recovery (load_settle_range) | 70 ns | 53.8 ns | ss_cold, 125 C, 1.62 V |
| Start-up (startup_range) | 20 us | 16.8 us | ss_cold, 125 C, 1.62 V |
| Buffer phase margin (pm_buffer_range) | 45 deg | 77.6 deg | ff_hot, 125 C, 1.98 V |
| Core loop phase margin (pm_core_range) | 45 deg | 47.9 deg | ff_hot, -40 C, 1.98 V |
| PSRR at VBG (dr4_psrr_vbg_range) | 46 dB | 62.3 dB | ff_hot, 125 C, 1.62 V |
| Forced starts, lowest VBG (dr14_startup_forced) | 1.1 V | 1.159 V | ss_cold, -40 C, 1.62 V |

The other project rows, from the plan review and the comparator budget, are met as follows in the same run.

| Row | Limit | Extracted | Worst at |
|---|---|---|---|
| Untrimmed VBG at mid code, 10 samples a corner | 1.145 to 1.255 V | 1.1567 to 1.2407 V | ss_cold |
| Core op-amp offset, sigma of 30 samples | 0.7 mV | 0.62 mV | tt |
| Core op-amp DC gain | 80 dB | 81.4 dB | ss_cold |
| Drift at code 0 against code 63, every corner | 5 ppm/C | 2.26 ppm/C | ff_hot |
| Trim step over all 64 codes, -40 and 125 C | 0.5 to 1.5 LSB | 0.99 to 1.01 LSB | ss_cold |
| PSRR at VBG, 1 kHz | 46 dB | 71.9 dB | ff_hot |
| Buffer input-pair gm | 1.2 mS | 1.95 mS | ff_hot |
| VREF at each trim decision against its settled value, every corner | 0.23 mV | 0.19 mV | ss_cold |
| TRIM_FAIL with PAD_TRIM floating | raised | raised | tt |
| Core drift at mid code | 100 ppm/C | 26.3 ppm/C | ff_hot |
| Tap error 70 ns after a discharged 0.5 pF switches on | 1 mV | 0.11 mV | ss_cold |
| Tap error with a 24.6 fF unit switched onto every tap at 1 MS/s | 1 mV | 0.26 mV | ss_cold |
| Comparator offset, each swap state | 1 mV | 0.05 mV | ff_hot |
| Comparator offset, sigma of 30 samples | 0.75 mV | 0.63 mV | tt |
| Comparator wrong decisions at 2 mV | 0 | 0 | every corner |
| Comparator current, on and off | 100 uA, 10 nA | 79.4 uA, 5.5 nA | ff_hot |
| Comparator input noise, estimated from .noise | 200 uV | 140 uV | ff_hot |

Each tap's source resistance and the largest average load current that moves it by 1 mV come from `signoff sim` runs
of the bench `taps_switched` at the three corners (commit 3833a67, with the same divider and buffer) and are given
below.

| Tap | Source resistance, tt | Source resistance, ss_cold | Largest average load, ss_cold | Error with a 24.6 fF unit at 1 MS/s, ss_cold |
|---|---|---|---|---|
| VREF2 | 9.53 kohm | 10.50 kohm | 95 nA | 0.26 mV |
| VREF4 | 7.09 kohm | 7.83 kohm | 128 nA | 0.20 mV |
| VREF8 | 4.13 kohm | 4.56 kohm | 219 nA | 0.11 mV |
| VREF16 | 2.21 kohm | 2.44 kohm | 410 nA | 0.06 mV |
| VREF32 | 1.14 kohm | 1.26 kohm | 793 nA | 0.03 mV |

The drawn core signs off alone with `signoff run signoff/bg_core.toml`, which `make test` runs after the macro; it ended
SIGNOFF PASS in the same CI run. DRC and LVS pass, and the planted layout fault `pnp_emitter_vias` (three Q2 emitters
of the lower inner row left without vias) is caught by LVS. The drawn core is 154,310 um^2, 5.6 times the area of its
devices, with 6.7 pF of extracted wiring in that run. Its locked row core_drift is given below for the extracted
core; each temperature is read from a transient after a supply ramp.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_drift, VBG at mid code, core alone | 100 ppm/C | 25.4 ppm/C | 24.6 ppm/C | 26.1 ppm/C |

A picture of the drawn core is in `doc/bg_core_layout.png`.

The real-number model (`rtl/restap_model.sv`), the trim logic and its flow gave the figures below in the same CI run.
The bench `model` fits the model at each corner to transistor runs of the whole macro at codes 0, 32 and 63, and
compares it with the transistors at codes 10, 25 and 42 from -40 to 125 C in 15 C steps. The bench `yield` fits the
model to eight transistor mismatch samples of the macro and the comparator at each corner, draws 2,000 instances with
their mean and covariance, and trims each with the RTL search through the model's comparator and the tester's pad. The
bench `logic` is the self-checking testbench of the search around the model (`tests/logic/tb_trim.sv`), and `reset`
the reset test; both run in Icarus on the RTL and on the routed netlist with the kit's cell models. The bench `flow`
runs the stock OpenROAD flow for sky130hd (`flow/run.sh`) and times the routed netlist with OpenSTA, one corner at a
time with a 5 % early and late derate: the ss library at -40 C and 1.60 V, and the ff library at -40 C and 1.95 V.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Model against transistors, codes 10, 25 and 42 (model_vref) | 1 mV | 0.22 mV | 0.25 mV | 0.18 mV |
| Trim yield of 2,000 model instances (trim_yield) | 99.7 % | 100 % | 99.75 % | 100 % |
| Model instances within 4 mV of 1.200 V from -40 to 125 C | | 91.6 % | 85.0 % | 93.0 % |

The yield run rests on eight transistor samples a corner, a covariance of rank 7 at most, so its headline share is an
estimate for the terms that those samples spread, not a 99.7 % figure.

| Row | Limit | Result |
|---|---|---|
| Logic bench, failed checks (logic_bench) | 0 | 0 on the RTL and on the routed netlist |
| Logic bench, checks made (logic_checks) | 100 or more | 5973 on each |
| Outputs unknown after reset (logic_reset) | 0 | 0 on each |
| Routing violations, antenna nets included (flow_violations) | 0 | 0 |
| Worst setup slack, slow and fast corners (flow_setup_slack) | 0 ns | 4892.1 ns |
| Worst hold slack, slow and fast corners (flow_hold_slack) | 0 ns | 0.231 ns |
| Standard cells, tap cells included | | 339 |
| Standard-cell area, block outline | | 2616.3 um^2, 74.2 um square |

Setup slack is large because the longest path starts at the comparator's decision, which is strobed at the falling
clock edge, and so has half of the 10 us period.

The macro's run catches its three planted faults: `trim_bit5_gate` (the bit-5 trim switches drawn with their gates on
CODE5) by `dr3_trim_step_min`, `trim_bit1_gate` (the bit-1 switches drawn on the bit-2 inverter, which codes 0, 32
and 63 can't show) by `model_vref`, and `trim_average_round` (the average without its +1) by `logic_bench`. The
datasheet, `doc/datasheet.rst`, gives the figures per corner, the tester procedure, the model and the area.

## 4. Use

The trim of the whole macro at the typical corner runs with

    make trim

It builds the search with Verilator, draws the core (`make layout`), runs the trim bench at tt on the extracted core (the
nominal run, ten mismatch samples and a run with PAD_TRIM floating) and prints, for each run, VREF after the search
(`vref_v`), the two pass codes (`code_a`, `code_b`), TRIM_CODE (`code`), TRIM_FAIL (`fail`) and the largest distance from
1.200 V over -40 to 125 C (`headline_mv`).

The whole check runs with

    make test

It builds the search and the layout from source, runs the unit tests (the measurement scripts, the model fit, the
yield and flow reports, fetching pytest where it is missing), runs `signoff run` whole on `signoff/restap.toml` and on
`signoff/bg_core.toml`, and prints `signoff/pending`. `.ci/run` installs what it needs and calls `make test` with an
empty HOME.

`make logic` and `make reset` run the logic bench and the reset test on the RTL and on the flow's netlist
`build/flow/trim_search_final.v` (another netlist with `NETLIST=...`), and stop with an error if the netlist is missing.
`tests/logic/run.sh logic --parameters FILE` runs the bench on the model with a parameter file of "name value" lines.

Four more targets run outside CI. `make layout` writes the drawn core to `build/layout/bg_core.gds` with Magic in batch.
`make mismatch` runs the trim bench at every corner over 50 mismatch samples of seed 2027, which took about 30 minutes on
eight workers for commit 028fa49. Its figures are in the range document, section 5: VREF after the search 1.2012 to
1.2036 V, drift 33.4 ppm/C, and a headline error of up to 5.11 mV, over 4 mV in 6 of the 150 samples (81 of 150 on the
former core), with a mean plus 3 sigma of 4.45 to 4.82 mV at the three corners.
`make decompose` runs the `slope` bench on the schematic over 30 samples at tt, once with every draw and once for each
device group with that group's draw removed, and prints each group's share of the slope spread (range document,
section 6).

`make plots` runs the trim bench at 27 C over the three corners and three mismatch samples, and the PSRR, load and
start-up benches at each corner at its own supply and temperature, and the core's 64 trim codes at each corner at 27 C,
into `build/plots/` on two cores. `doc/plots.py` then
draws the datasheet plots in `doc/` from the curves that those benches write, and fetches matplotlib where it is missing.

## 5. Tools

The project needs the tools below on PATH.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | Every bench, with d_cosim for the search |
| Verilator 5 | Builds the search for d_cosim through ngspice's vlnggen |
| Icarus Verilog 13 | Logic bench and reset test, on the model, the RTL and the gate-level netlist with the kit's cell models |
| Magic 8 | Draws bg_core from the kit's device generators (`make layout`) |
| Python 3 with pytest | Measurement script and its tests |
| OpenROAD flow scripts with Yosys 0.69, OpenROAD 26Q2, OpenSTA 3.1 and KLayout 0.30 | Synthesis, place and route of the trim search for sky130hd, and its timing at the slow and fast corners (`make flow`, in `$FLOW_HOME`) |
| sky130A under /opt/pdk | Devices, corners, Magic's technology files and the sky130_fd_sc_hd cells that drive the analog pins |

The sign-off run extracts the drawn core with Magic and matches it with Netgen itself. The layout picture
`doc/bg_core_layout.png` is made by `layout/plot_layout.py`, which needs the klayout module of `$PYTHON_EXE`.

The search runs in d_cosim with Verilator instead of Icarus. Under d_cosim Icarus runs one analysis a process, and the
trim bench needs the search and then the temperature sweep in one ngspice session, so that both see the same mismatch draw.

The flow of the trim search takes about two minutes on two cores (104 s in the run of section 3), and writes its
results under `build/flow`.

The CI run of commit 028fa49 took 1563 s (26.0 minutes) on 8 cores from a clean clone, with an empty HOME. In the macro's
sign-off run the benches took 1397 s and the three planted faults 128 s; the drawn core's own sign-off run took
under a minute. The model and yield benches come first, because their runs are the longest. The drift of the core at
three codes is a bench of its own (`core_tc`, three runs) and the trim bench reads its drift at 12 temperatures 15 C
apart, because each point of a DC sweep and each short transient starts from a new operating point under the
sign-off's simulator settings (design failures, sections 6.5 and 6.7).

## 6. Open items

Every row of the specification that is not met yet, and every part not built yet, is listed in `signoff/pending` with its
figure or reason, and `make test` prints the list. Over mismatch the headline error (4 mV over -40 to 125 C) is unmet,
4.79 mV at worst over the CI's 30 samples, and so is the sigma of VREF's slope after the search, 8.08 ppm/C against
4 ppm/C after three recorded attempts (range document, section 6). The curvature trim, the search's half LSB inside
the macro and the sub-1 V output range are not in these sources yet and stand in the list too. The curvature
correction and the search's half LSB were built in full in a working copy (range document, section 7): they hold VREF's span over
-40 to 125 C within 0.64 mV at the three corners and centre VREF after the search on a tester at 1.2000 V, but the
copy's CI run ended SIGNOFF FAIL on false DC solutions in two temperature sweeps, the settling of the first trim
decision at ss_cold and a forced start on the extracted core, so it is not in these sources yet (design failures,
section 9).

## 7. Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Datasheet: pins, operating conditions, figures at each corner, tester procedure, taps, start-up, the real-number model, the trim logic and the area |
| doc/range.rst | The macro over its supply and temperature range, the core loop's phase margin by two methods, the headline error budget and its attempts, the mismatch run, and the slope spread by device group |
| doc/design_review.rst | The review cases of the plan, of the range and of the headline, their fixes and the rows that show them |
| doc/design_failures.rst | Each design failure met while building, with its cause and fix |
| doc/bg_core_layout.png | The drawn core |
| doc/vref_temperature.png, doc/trim_transfer.png, doc/psrr.png, doc/load_step.png, doc/startup.png | Datasheet plots at the three corners, written by `make plots` for the core before its resize for matching |
