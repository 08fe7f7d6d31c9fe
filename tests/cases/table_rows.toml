[[spec]]
name = "residual_typical"
figure = "channel.residual_mv"
max = 5
unit = "mV"
about = "Residual at typical"
corners = ["tt"]

[[spec]]
name = "idac_inl"
figure = "idac.inl_lsb"
min = -1.5
max = 1.5
unit = "LSB"
about = "IDAC INL"

[[spec]]
name = "threshold_error_drawn"
figure = "quantizer.threshold_error_mv"
min = -2
max = 2
unit = "mV"
about = "Drawn threshold error"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Setup slack"

[[spec]]
name = "trim_after_calibration"
figure = "calibration.trim_error_lsb"
min = -1
max = 1
unit = "LSB"
about = "Trim error"
