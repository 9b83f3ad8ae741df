# SHELT behavioural model

## 1 Design

model/shelt.va is a Verilog-A model of the whole front end, compiled by OpenVAF into build/model/shelt.osdi (`make model`, part of `make build`). It follows the signal path of the transistor circuit in the log domain, so the distortion of the real filter comes out of the same equations. It uses continuous-time constructs only.

The conveyor holds SENSE at its set point through a resistance and passes the current that it delivers, ISENSE = (VSET - V(SENSE)) / RIN, from VDD out of the pin. The filter sees IIN, which is ISENSE with a smooth floor of IMIN / 2 near zero.

The compressor and the expander use the law of the log element, an exponential junction in series with a departure RS that takes the bend at the top of the range:

    IC = IU exp(VJC / VTL)        VEB,C = VJC + RS IC        IC + IS = IIN

The last equation is the balance at X, where the feedback element returns the state current IS. A capacitance CX on that balance lets X slew when a large fast swing drives IS above IIN, where the balance has no static solution.

The two lossy integrators are charged by 2 IU and discharged by IU and by their input element, which has the integrator kind's slope VTI:

    C dV1/dt = IU - IU exp((V1 + VEB,C) / VTI)
    C dV2/dt = IU - IU exp((V2 - V1) / VTI)

V1 and V2 are the state voltages against VDD, shifted by the element's VEB at IU, which the level shifts take back out. The expander and the feedback element solve the log law for the state current, and four output elements drive the load:

    IS = IU exp(VJE / VTL)        VJE + RS IS = -V2
    IOUT = 4 (1 + GAIN_ERR) IS    V(OUT) = IOUT RL

At DC every element carries IIN / 2, so the law cancels and the gain is 2 (1 + GAIN_ERR). For small signals the slopes cancel as well and the response is the Butterworth pair 2 / ((1 + s tau)^2 + 1) with tau = C VTI / IU, so the cutoff is

    fc = sqrt(2) IU / (2 pi C VTI)

Where VTL differs from VTI, or RS is not zero, the filter is no longer linear for large signals, and that sets the model's distortion.

The noise of the whole path is referred to the input as a white and a flicker current, both injected at the X balance. PD above VDD / 2 turns the output current off and pulls READY low; otherwise READY sits at VDD. The wake-up sequence, CLK and the supply current are not modelled.

## 2 Parameters

The model bench fits the parameters below at every corner from block runs of that corner, and writes them as a model card (model_card.spice in its run folder). The defaults in model/shelt.va are the typical corner's fit of section 4.

| Parameter | Unit   | Meaning                                        | Source                                                           | Default   |
|-----------|--------|------------------------------------------------|------------------------------------------------------------------|-----------|
| iu        | A      | unitary current                                | half of IB_CORE, bias block operating point (benches/model/bias.sp) | 1.501e-6 |
| c         | F      | state capacitance                              | mean of C1 and C2 from a unit AC current into V1 and V2 at 30 to 100 MHz, core at 1 uA (core_cap.sp) | 9.078e-12 |
| vti       | V      | integrator element slope                       | slope of VEB against ln(I) within a factor 1.5 of IU (element.sp) | 0.03930  |
| vtl       | V      | log element slope                              | least squares of VEB = a + VTL ln(I) + RS I, 0.5 to 32 uA (element.sp) | 0.03045 |
| rs        | ohm    | log element departure                          | same fit, zero if the fit is negative                            | 500.7     |
| gain_err  | 1      | DC gain error                                  | core gain at 1 uA against 2 (core_sweep.sp)                      | 0.01784   |
| rl        | ohm    | output load                                    | 100 uA into a copy of the load cell (core_sweep.sp)              | 4395      |
| sw        | A^2/Hz | white input noise                              | fit of the whole path's input noise at 1, 3.2, 10, 32 and 100 kHz, 1 uA (path.sp) | 9.12e-24 |
| kf        | A^2    | flicker input noise, PSD kf / f                | same fit                                                         | 7.70e-20  |
| vset      | V      | sense set point                                | nominal                                                          | 0.4       |
| rin       | ohm    | conveyor input resistance                      | nominal, below the 25 mV sense error at 50 uA                    | 100       |
| imin      | A      | input floor                                    | numerical                                                        | 1e-9      |
| cx        | F      | compressor node                                | numerical, its pole lies above 40 MHz from 200 nA up             | 10e-15    |

The log law is fitted from 0.5 uA up, the elements' current at 1 uA input, because at the fast corner it bends away from the fit below that. The noise is fitted below the cutoff, where the input-referred density is flat and 1/f. Above the cutoff the load and expander noise raise the transistors' input-referred density, which the model does not follow.

## 3 Use

ngspice loads the model with `osdi build/model/shelt.osdi` in .spiceinit, which signoff/shelt.toml does for every run through its [spice] osdi key. An OSDI instance takes the N prefix and a model card of the module shelt. The pins are listed in the table below.

| Pin   | Direction | Model                                                          |
|-------|-----------|----------------------------------------------------------------|
| VDD   | supply    | carries the input and output currents                          |
| VSS   | ground    | reference of every pin                                         |
| SENSE | input     | held at VSET through RIN, its current is the filter's input    |
| OUT   | output    | IOUT into RL on chip                                           |
| PD    | input     | power-down, asserted high, turns the output current off        |
| CLK   | input     | not used                                                       |
| READY | output    | VDD while PD is low, 0 V while PD is high                      |

An example at the typical corner, with the bench's source and load, is given below.

    .model shelt_tt shelt iu=1.501e-6 c=9.078e-12 vti=0.03930 vtl=0.03045 rs=500.7
    + gain_err=0.01784 rl=4395 sw=9.12e-24 kf=7.70e-20
    Vdd   vdd   0  1.2
    Vpd   pd    0  0
    Vclk  clk   0  0
    Isrc  sense 0  dc 10u ac 1 sin(10u 5u 100k)
    Rsrc  sense 0  10meg
    Csrc  sense 0  2p
    Cout  out   0  1p
    NSHELT vdd 0 sense out pd clk ready shelt_tt

A corner's own card is taken from the model bench's run folder, for example build/signoff/shelt.sim.model/spec/model/slow/model_card.spice after `signoff sim signoff/shelt.toml model --corner slow`.

## 4 Verification

The model bench (`signoff sim signoff/shelt.toml model --corner C`) runs the block decks of benches/model through the corner's header and netlist, with the drawn core extracted and the bias, conveyor and precharge as schematics. It fits the parameters, compares the model's cutoff at 1 uA with an AC run of the whole path on transistors at the same corner and input, and runs the model's distortion at 100 kHz with 10 uA and 50 % modulation. The model's cutoff comes from IU, C and VTI alone and never from the whole-path run. The whole-path operating point is seeded from the bias, core and conveyor runs, and a run whose output is more than 20 % from the core's gain is rejected as a false operating point.

The rows that judge the model are listed in the table below. The first two are the specification's, and the last two are the project's own, so that a slip of the circuit that the fit carries into the model is caught.

| Row             | Figure              | Limit          |
|-----------------|---------------------|----------------|
| model_cutoff    | model.fc_err_pct    | 10 % or less   |
| thd_stretch     | model.thd_dbc       | -40 dBc or less, stretch |
| model_fc_window | model.fc_mhz        | 0.7 to 1.3 MHz |
| model_dc_gain   | model.gain_err_pct  | 15 % or less   |

The figures below come from `signoff sim signoff/shelt.toml model --corner C` at commit 1ad336d, the runs that `make thd` made. Cutoffs and distortion are those of the model, and the reference cutoff is that of the whole path with the extracted core.

| Figure                                   | tt      | slow    | fast    |
|------------------------------------------|---------|---------|---------|
| Model cutoff at 1 uA (MHz)               | 0.9476  | 0.7894  | 1.1484  |
| Whole-path cutoff at 1 uA (MHz)          | 0.9781  | 0.7924  | 1.2094  |
| Cutoff error (%)                         | 3.12    | 0.38    | 5.05    |
| Model DC gain error at 1 uA (%)          | 1.78    | 0.28    | 4.13    |
| THD at 100 kHz, 10 uA, 50 % (dBc)        | -70.6   | -68.1   | -72.8   |
| IU (uA)                                  | 1.501   | 1.219   | 2.023   |
| C (pF)                                   | 9.078   | 9.941   | 8.219   |
| VTI (mV)                                 | 39.30   | 34.98   | 48.28   |
| VTL (mV)                                 | 30.45   | 26.49   | 39.51   |
| RS (ohm)                                 | 501     | 549     | 308     |
| Worst residual of the log law (mV)       | 0.72    | 0.85    | 1.50    |
| RL (kohm)                                | 4.395   | 4.815   | 4.005   |
| White input noise (pA/sqrt(Hz))          | 3.02    | 3.38    | 2.42    |
| Flicker corner (kHz)                     | 8.4     | 8.4     | 7.8     |
| Model input noise, 1 kHz to 1 MHz (nA)   | 3.16    | 3.56    | 2.51    |

The model's cutoff lies below the transistors' at every corner. By their sizes the integrators' charge sources give a few percent more than IU, and the transistor response peaks by 1.5 to 1.7 dB over the input range (ac_peaking row), where the model is a plain Butterworth pair. The model's input noise is below the noise row's figures (3.56, 4.37 and 2.71 nA at commit 0ddd2f3) by the noise above the cutoff that section 2 leaves out. The bench took 22.3, 21.5 and 22.3 CPU seconds at tt, slow and fast (user and system time of `signoff sim` at commit c52b618, whose code is that of 1ad336d).

A planted fault, tests/cases/bias_rb_short.patch, draws the six RB segments of the bias block 19.8 um long instead of 29.8 um. IU rises by half, the fit carries it into the model, and model_fc_window fails at tt and fast (1.59 MHz at fast). The fault is an entry of signoff/shelt.toml and runs under the faults check of `signoff run`.

tests/test_model.tcl checks the fits and figures against known answers and bad inputs, and tests/test_model_va.tcl checks the compiled model against the cutoff formula, the DC gain, its noise and its power-down, and the distortion record with a failing card.

## 5 Distortion record

`make thd` fits the model at each corner through the model bench and sweeps its THD over 10 to 500 kHz and 10 to 90 % modulation of 10 uA (scripts/model_thd.tcl), recording the tables in runs/model_thd.txt, failures too. Each point settles for 10 us and fits four periods, stepped at 1/4000 of a period, which puts the floor of a linear model near -97 dBc at 100 kHz, so values near that level may be limited by it. At 300 and 500 kHz with 75 and 90 % modulation the distortion rises to -19 to -48 dBc.
