Sampler hold droop from sampling to the fine decision, loaded by the converter

.include $ROOT/analog/sampler.spice
.include $ROOT/analog/ladder.spice
.include $ROOT/analog/drivers.spice
.include $ROOT/analog/slice_core.spice
.include $ROOT/analog/slice.spice
.include $ROOT/analog/slice_pair.spice
.include $ROOT/analog/bank.spice
.include $ROOT/analog/core.spice

* SUPPLY, REFERENCES AND INPUT
VDD VDDA 0 {vdd}
VREFP VREFP 0 {vrefp}
VREFN VREFN 0 {vrefn}
VIN SOURCE 0 PWL(0 {vin} 5.7u {vin} 5.72u {vrefp+vrefn-vin})
RIN SOURCE VIN_PIN 10k

* CLOCK AND CONTROLLER OUTPUTS
* The controller's outputs follow the rising clock edge by 1.4 ns.
* Two conversions as the controller runs them: TRACK high for 1 us, then the coarse strobe
* 0.5 us and the fine strobe 2.5 us after the sample, in the window of this input's end of the
* range. In the second, VIN leaves for the other end of the range 0.2 us after the sample, as a
* multiplexed input moves to its next channel.
.param window_low = {vin < 1.1 ? vdd : 0}
.param window_high = {vin < 1.1 ? 0 : vdd}
VCLK CLK_DRIVE 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
RCLK CLK_DRIVE CLK 100
VTRACK TRACK_DRIVE 0 PWL(0 0 0.5014u 0 0.5017u {vdd} 1.5014u {vdd} 1.5017u 0 4.5014u 0 4.5017u {vdd}
+ 5.5014u {vdd} 5.5017u 0)
VCAL CAL_DRIVE 0 0
VSELC SELC_DRIVE 0 PWL(0 {vdd} 2.5014u {vdd} 2.5017u 0 4.5014u 0 4.5017u {vdd} 6.5014u {vdd} 6.5017u 0)
VSELK SELK_DRIVE 0 0
VLOW LOW_DRIVE 0 PWL(0 0 2.5014u 0 2.5017u {window_low} 4.5014u {window_low} 4.5017u 0 6.5014u 0
+ 6.5017u {window_low})
VHIGH HIGH_DRIVE 0 PWL(0 0 2.5014u 0 2.5017u {window_high} 4.5014u {window_high} 4.5017u 0 6.5014u 0
+ 6.5017u {window_high})
VEN EN_DRIVE 0 PWL(0 0 1.5014u 0 1.5017u {vdd} 2.5014u {vdd} 2.5017u 0 3.5014u 0 3.5017u {vdd}
+ 4.5014u {vdd} 4.5017u 0 5.5014u 0 5.5017u {vdd} 6.5014u {vdd} 6.5017u 0 7.5014u 0 7.5017u {vdd})
RTRACK TRACK_DRIVE TRACK_L 2k
RCAL CAL_DRIVE CAL_L 2k
RSELC SELC_DRIVE SELC_L 2k
RSELK SELK_DRIVE SELK_L 2k
RLOW LOW_DRIVE SEL_L0 2k
RHIGH HIGH_DRIVE SEL_L15 2k
REN EN_DRIVE EN_L 2k
RSEL1 SEL_L1 0 2k
RSEL2 SEL_L2 0 2k
RSEL3 SEL_L3 0 2k
RSEL4 SEL_L4 0 2k
RSEL5 SEL_L5 0 2k
RSEL6 SEL_L6 0 2k
RSEL7 SEL_L7 0 2k
RSEL8 SEL_L8 0 2k
RSEL9 SEL_L9 0 2k
RSEL10 SEL_L10 0 2k
RSEL11 SEL_L11 0 2k
RSEL12 SEL_L12 0 2k
RSEL13 SEL_L13 0 2k
RSEL14 SEL_L14 0 2k

* Every trim at mid-scale
VTRIM TRIM_HIGH 0 {vdd}

* CONVERTER
XCORE VIN_PIN VREFP VREFN CLK TRACK_L CAL_L SELC_L SELK_L SEL_L0 SEL_L1 SEL_L2 SEL_L3 SEL_L4 SEL_L5
+ SEL_L6 SEL_L7 SEL_L8 SEL_L9 SEL_L10 SEL_L11 SEL_L12 SEL_L13 SEL_L14 SEL_L15 EN_L TRIM_HIGH 0 0 0 0
+ 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0
+ TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH
+ 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0
+ 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0
+ TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH 0 0 0 0 0 0 TRIM_HIGH
+ 0 0 0 0 0 0 CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7 CMP8 CMP9 CMP10 CMP11 CMP12 CMP13 CMP14 CMP15
+ CMP16 CMP17 CMP18 CMP19 CMP20 CMP21 CMP22 VDDA 0 core

* Start from the far end of the range, as after a full-scale step.
.ic v(xcore.hold)={2.2 - vin}

* Tolerances well below the defaults, which put the pedestal about 1 mV off. The sampler's own
* deck used reltol=1e-5, which takes over 20 minutes with the whole converter as load.
.option reltol=1e-4 vntol=1e-9 abstol=1e-15 chgtol=1e-17 method=gear klu

.control
save v(xcore.hold) v(SOURCE)
tran 0.1n 8.01u 0 10n

* SAMPLE POINTS
* TRACK falls at 1.5 us and 5.5 us. Each sample is read 20 ns later, and again 5 ns before its
* fine strobe.
let hold_settled = 1e9
let hold_sampled = 1e9
let hold_decision = 1e9
let input_level = 1e9
let moved_settled = 1e9
let moved_sampled = 1e9
let moved_decision = 1e9
let moved_level = 1e9
meas tran hold_settled find v(xcore.hold) at=1.49u
meas tran hold_sampled find v(xcore.hold) at=1.52u
meas tran hold_decision find v(xcore.hold) at=3.995u
meas tran input_level find v(SOURCE) at=1.52u
meas tran moved_settled find v(xcore.hold) at=5.49u
meas tran moved_sampled find v(xcore.hold) at=5.52u
meas tran moved_decision find v(xcore.hold) at=7.995u
meas tran moved_level find v(SOURCE) at=5.52u

* RESULTS
* A failed measure leaves its level at 1e9. A switch that never closed leaves HOLD at its start
* and shows no droop, so where HOLD missed VIN by 2 mV or more before sampling, the droop is
* taken from VIN itself and the row fails on it.
let level_sum = abs(hold_settled) + abs(hold_sampled) + abs(hold_decision) + abs(input_level)
if level_sum < 1e8
  let tracking_error_mv = abs(hold_settled - input_level)*1e3
  let droop_mv = abs(hold_decision - hold_sampled)*1e3
  if tracking_error_mv >= 2
    let droop_mv = abs(hold_decision - input_level)*1e3
  end
  let pedestal_mv = (hold_sampled - input_level)*1e3
  print droop_mv
  print pedestal_mv
  print tracking_error_mv
else
  echo "droop_mv = failed"
  echo "pedestal_mv = failed"
end

let moved_sum = abs(moved_settled) + abs(moved_sampled) + abs(moved_decision) + abs(moved_level)
if moved_sum < 1e8
  let moved_tracking_mv = abs(moved_settled - moved_level)*1e3
  let moved_input_droop_mv = abs(moved_decision - moved_sampled)*1e3
  if moved_tracking_mv >= 2
    let moved_input_droop_mv = abs(moved_decision - moved_level)*1e3
  end
  print moved_input_droop_mv
else
  echo "moved_input_droop_mv = failed"
end
.endc
.end
