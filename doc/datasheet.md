# fieref datasheet

fieref is a 1.2 V bandgap reference for the column ADCs of an image sensor on IHP SG13G2.
It runs untrimmed from the 3.3 V analog rail and lets a production tester read VBG and the
Vbe of the Q1 cluster (Vbe1) at an analog pad through a key-locked test path.

Every figure on this page is from the schematic (leaf cells netlisted by xschem, whole
macro in ngspice with estimated wire loads). The figures are the tt values of the CI run
named in the README, with the bench named beside each; `signoff sim signoff/fieref.toml
BENCH --corner tt` gives the same values. Figures at the slow and fast corners are in the
results table of the README.

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| VDDA | 3.0 to 3.6 V | supply | analog rail |
| VSSA | 0 V | supply | analog, logic and substrate ground |
| VDDD | 1.08 to 1.32 V | supply | test logic and level shifter inputs; may be absent |
| PD | VDDD | input | 1 powers the macro down |
| TCK | VDDD | input | test clock, up to 10 MHz |
| TDI | VDDD | input | test data, sampled on rising TCK |
| TRST_N | VDDD | input | test reset, active low; tie low in mission mode |
| VBG | 1.2 V | output | reference, into 2 pF |
| TEST_OUT | 0 to 1.3 V | output | analog pad, 30 pF and 100 kOhm; off unless test mode is on |

## Typical performance

| figure | value | limit | bench |
|---|---|---|---|
| VBG | 1.2201 V | 1.15 to 1.25 V | top |
| VDDA current, test mode off | 27.96 uA | 50 uA | top |
| TC, box, -40 to 105 C | 8.50 ppm/C (3.0 V), 8.33 ppm/C (3.6 V), the same on the extracted core | 75 ppm/C | tc |
| PSRR from VDDA | 58.0 dB at 10 kHz, 28.6 dB at 1 MHz | 40 dB, 20 dB | psrr |
| output noise | 416 nV/rtHz at 10 kHz | 600 nV/rtHz | noise |
| settling, 10 us VDDA ramp | 3.73 us from VDDA = 3.0 V | 50 us | ramp_fast |
| settling, 1 ms VDDA ramp | settled before VDDA = 3.0 V | 50 us | ramp_slow |
| settling after PD release | 6.12 us | 50 us | pd_release |
| settling after VDDD loss | 6.01 us | 50 us | vddd_loss |
| loop phase margin | 71.7 deg at 90.1 kHz | 45 deg | loop |
| test buffer phase margin | 68.2 deg at 554 kHz | 45 deg | buf_loop |
| TEST_OUT error, VBG selected | 0.30 mV | 4 mV | testmode |
| TEST_OUT error, Vbe1 selected | 0.27 mV | 4 mV | testmode |
| VBG glitch through test entry, selection and exit | 0.13 % | 1 % | testmode |
| TEST_OUT current, test off, pad forced 0 to VDDA | 83 pA | 0.1 uA (own row) | isolation |
| VDDA current in PD | 0.30 uA | 1 uA (own row) | pd_release |

## Power-down and supplies

PD = 1 turns every current off and pulls VBG to VSSA (0.013 uV in pd_release). The VDDA
current left is leakage plus the load of the PD level shifter. On release, the start-up
circuit injects into the bias and the core until VBG passes its release level (0.79 V at
tt, startup_dc) and then turns off.

VBG overshoots before it settles, above the 1.32 V top of the 1.2 V domain: to 1.42 V at
ss_cold, 1.40 V at tt and 1.33 V at ff_hot on a 10 us VDDA ramp, and to 1.43 V at ss_cold,
1.42 V at tt and 1.38 V at ff_hot on the release of PD (ramp_fast and pd_release records of
the CI run given in the README, plot doc/plots/startup_ramp.png). On a 1 ms ramp the peak
is 1.243 V at tt. An ADC that takes VBG must tolerate the overshoot or wait for the
settling time; the rows for it are open.

VDDA may rise before VDDD, and VDDD may be absent for good. Without VDDD every level
shifter output is low, so the macro is enabled and the test path is off. Losing VDDD at any
time, with PD = 1 or a selection on, returns the macro to that state.

## Test mode

The test path is a transmission-gate mux (VBG or Vbe1) and a unity-gain buffer to
TEST_OUT. With test mode off, the buffer is unpowered, its output devices are gated off
and the mux is open. The order of buffer power, hold release and gate closing is set inside
the macro, in the VDDA domain, and does not depend on the tester's clocking.

### Protocol

TDI is sampled on rising TCK and should change on falling TCK. Frames are 10 bits, MSB
first: the 8-bit key 0xB5 (1011 0101), then a 2-bit select.

| select | TEST_OUT |
|---|---|
| 01 | VBG |
| 10 | Vbe1 |
| 00, 11 | off |

A select is honoured only after a frame that began with test mode off. Any rising TCK while
a selection is on turns it off and starts a new frame, which then ends off. A wrong key,
TRST_N = 0 or PD = 1 turns every output off.

### Tester procedure

1. Power VDDA and VDDD, hold PD = 0 and TRST_N = 0, and wait 50 us.
2. Raise TRST_N.
3. Send key 0xB5 with select 01. Wait 29 us after the last rising TCK, then read TEST_OUT
   as VBG.
4. Send one off frame (key 0xB5, select 00) to leave the selection.
5. Send key 0xB5 with select 10. Wait 29 us after the last rising TCK, then read TEST_OUT
   as Vbe1.
6. Send an off frame, or pull TRST_N low, to turn the test path off.

The 29 us waits are those of the testmode bench, which reads TEST_OUT from 29 us to 39 us
after each selection frame at 10 MHz.

### Pass windows

| reading | window |
|---|---|
| VBG at TEST_OUT | 1.15 to 1.25 V at typical, plus the 4 mV test path error |
| TEST_OUT against the selected node | within 4 mV |

### PTAT reading

The core sets VBG = (1 + R1/R3) Vbe1 + (R1/R2) dVbe, with ratios of rppd unit counts
R1/R3 = 26/152 = 0.171 and R1/R2 = 26/3 = 8.67. VBG - Vbe1 is therefore not PTAT: it
carries 0.171 Vbe1, which falls with temperature. The tester takes PTAT as

    PTAT = VBG - 1.171 Vbe1

and converts it to temperature as T = (PTAT / PTAT_27) x 300.15 K, with PTAT_27 the reading
of the same part at 27 C. At typical, PTAT_27 = 0.4769 V, and over -40 to 105 C this
reading is within 5.0 C of the true temperature (tc bench, figure ptat_error_c, at 3.0 V
and 3.6 V). The error is 5.0 C at every corner of the CI run, against the project's own
row ptat_reading (8 C). Temperature windows drawn from PTAT must allow it. Read the same
way, VBG - Vbe1 alone is off by 20 C (tc bench, figure ptat_plain_error_c, at tt).
