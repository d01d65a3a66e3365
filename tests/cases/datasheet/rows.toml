# Rows copied from the sign-off configuration, one of each kind of limit and place
[[spec]]
name = "function_typ"
figure = "channel.ptat_error_pct"
min = -3
max = 3
unit = "%"
corners = ["tt"]
about = "PTAT output against 5 kT/q ln 8 after calibration, typical"

[[spec]]
name = "gain"
figure = "gain.gain"
min = 4.95
max = 5.05
unit = "V/V"
about = "Closed-loop gain, extracted core"

[[spec]]
name = "offset_trimmed"
figure = "calibration.offset_uv"
max = 250
unit = "uV"
samples = 10
corners = ["tt", "ss_cold", "ff_hot"]
about = "Input-referred offset after calibration"

[[spec]]
name = "offset_untrimmed"
figure = "calibration.offset_untrimmed_uv"
unit = "uV"
samples = 10
corners = ["tt", "ss_cold", "ff_hot"]
stretch = true
about = "Input-referred offset before calibration, reported"

[[spec]]
name = "trim_span"
figure = "trim.span_mv"
min = 8
unit = "mV"
about = "Trim range at the OTA input, the smaller side of plus and minus"

[[spec]]
name = "noise"
figure = "noise.input_uv"
max = 80
unit = "uV"
corners = ["tt"]
at = { temp = [27, 125] }
about = "Input-referred noise, 100 Hz to 10 MHz, amplify phase, schematic .noise estimate"

[[spec]]
name = "decision_noise"
figure = "decision_noise.offset_swept_signed_uv"
min = -250
max = 250
unit = "uV"
samples = 20
statistic = "3sigma"
corners = ["tt"]
about = "Offset held after a calibration with seeded decision noise, mean and 3 sigma over 20 seeds"

[[spec]]
name = "recal"
figure = "recal.offset_uv"
max = 250
unit = "uV"
about = "Input-referred offset after a recalibration at 1.98 V, first calibrated at 1.62 V"
