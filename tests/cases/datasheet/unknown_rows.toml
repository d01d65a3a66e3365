# A row that the datasheet's source map does not know
[[spec]]
name = "offset_sideways"
figure = "calibration.offset_sideways_uv"
max = 250
unit = "uV"
about = "Offset in a direction that does not exist"
