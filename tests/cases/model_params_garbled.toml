# a garbled window_delay (a string), otherwise the round parameters for the loop model's tests, chosen by hand so that g = 1.2e6/1e7 = 0.12

# supply
[vdd]
value = 1.2
unit = "V"
source = "round value for the model's hand-worked tests"

# lower window threshold
[vl]
value = 0.096
unit = "V"
source = "round value for the model's hand-worked tests"

# preset level of vctrl
[vinit]
value = 0.288
unit = "V"
source = "round value for the model's hand-worked tests"

# upper window threshold
[vh]
value = 0.48
unit = "V"
source = "round value for the model's hand-worked tests"

# amp comparator threshold
[vref_amp]
value = 0.504
unit = "V"
source = "round value for the model's hand-worked tests"

# ck_ref rising edge to ck_int rising edge, Select high
[ck_int_delay]
value = 2.5e-10
unit = "s"
source = "round value for the model's hand-worked tests"

# ck_ref falling edge to ck_int rising edge, Select low
[ck_int_delay_inverted]
value = 2.5e-10
unit = "s"
source = "round value for the model's hand-worked tests"

# ck_ref to the detector's reference input
[pd_input_delay]
value = 8e-11
unit = "s"
source = "round value for the model's hand-worked tests"

# feedback input delay less reference input delay at the detector
[pd_fb_skew]
value = 0
unit = "s"
source = "round value for the model's hand-worked tests"

# logic clock edge to the logic's outputs at the IP
[logic_output_delay]
value = 5e-10
unit = "s"
source = "round value for the model's hand-worked tests"

# ck_int rising edge to the release of the ramp (reset dead time)
[release_delay]
value = 1.5e-10
unit = "s"
source = "round value for the model's hand-worked tests"

# ck_int rising edge to the start of the reset that ends the ramp
[reset_onset]
value = 5e-11
unit = "s"
source = "round value for the model's hand-worked tests"

# ramp level at its release
[ramp_start]
value = 0
unit = "V"
source = "round value for the model's hand-worked tests"

# ramp slope per code unit, high band
[slope_per_code_high]
value = 1e+07
unit = "V/s"
source = "round value for the model's hand-worked tests"

# slope at code 0, high band
[slope_offset_high]
value = 0
unit = "V/s"
source = "round value for the model's hand-worked tests"

# ramp slope per code unit, low band
[slope_per_code_low]
value = 5e+06
unit = "V/s"
source = "round value for the model's hand-worked tests"

# slope at code 0, low band
[slope_offset_low]
value = 0
unit = "V/s"
source = "round value for the model's hand-worked tests"

# level where the ramp leaves its straight line
[ramp_knee]
value = 0.7
unit = "V"
source = "round value for the model's hand-worked tests"

# level that the clipped ramp approaches
[ramp_ceiling]
value = 0.9
unit = "V"
source = "round value for the model's hand-worked tests"

# input offset, positive when the comparator fires late
[comp_offset]
value = 0
unit = "V"
source = "round value for the model's hand-worked tests"

# delay past the offset-corrected crossing at the reference slope and level
[comp_delay]
value = 2e-10
unit = "s"
source = "round value for the model's hand-worked tests"

# input slope at which comp_delay holds
[comp_reference_slope]
value = 2e+08
unit = "V/s"
source = "round value for the model's hand-worked tests"

# crossing level at which comp_delay holds
[comp_reference_level]
value = 0.288
unit = "V"
source = "round value for the model's hand-worked tests"

# change of the delay with the crossing level
[comp_delay_per_volt]
value = 0
unit = "s/V"
source = "round value for the model's hand-worked tests"

# delay scales as (reference slope / slope) to this power
[comp_delay_slope_exponent]
value = 0
unit = "1"
source = "round value for the model's hand-worked tests"

# latest crossing before the reset onset that still gives an edge
[comp_fire_lead]
value = 1.5e-10
unit = "s"
source = "round value for the model's hand-worked tests"

# earliest crossing after the release that still gives an edge
[comp_recovery]
value = 3e-10
unit = "s"
source = "round value for the model's hand-worked tests"

[memory_first]
value = 0.0
unit = "1"
source = "no memory in the model's hand-worked tests"

[memory_second]
value = 0.0
unit = "1"
source = "no memory in the model's hand-worked tests"

# vctrl crossing to max or min at the pump's slew
[window_delay]
value = "250 ps"
unit = "s"
source = "round value for the model's hand-worked tests"

# max trips at vh plus this
[window_offset_high]
value = 0
unit = "V"
source = "round value for the model's hand-worked tests"

# min trips at vl less this
[window_offset_low]
value = 0
unit = "V"
source = "round value for the model's hand-worked tests"

# rise comparator output to dll_out rising edge
[og_delay]
value = 3e-10
unit = "s"
source = "round value for the model's hand-worked tests"

# ck_int rising edge to hit and miss for the ramp that it ends
[hit_sample_delay]
value = 1e-09
unit = "s"
source = "round value for the model's hand-worked tests"

# width of the up and dn pulses at zero phase error
[pd_reset_overlap]
value = 2e-10
unit = "s"
source = "round value for the model's hand-worked tests"

# vctrl slew per code unit while up is on, high band
[pump_up_rate_per_code]
value = 1.2e+06
unit = "V/s"
source = "round value for the model's hand-worked tests"

# vctrl slew per code unit while dn is on, high band
[pump_dn_rate_per_code]
value = 1.2e+06
unit = "V/s"
source = "round value for the model's hand-worked tests"

# up pulse width that moves no charge
[pump_up_dead]
value = 0
unit = "s"
source = "round value for the model's hand-worked tests"

# dn pulse width that moves no charge
[pump_dn_dead]
value = 0
unit = "s"
source = "round value for the model's hand-worked tests"

# pump current in the low band over the high band
[pump_low_band_ratio]
value = 0.5
unit = "1"
source = "round value for the model's hand-worked tests"

# time constant of vctrl towards vinit during a preset
[preset_time_constant]
value = 2e-09
unit = "s"
source = "round value for the model's hand-worked tests"

# ck_fb offset below which early is set
[lock_edge_early]
value = -2.5e-11
unit = "s"
source = "round value for the model's hand-worked tests"

# ck_fb offset above which late is set
[lock_edge_late]
value = 2.5e-11
unit = "s"
source = "round value for the model's hand-worked tests"
