# DAC
# A code c moves the input-referred offset by positive_step_mv * c for c >= 0 and by
# negative_step_mv * c below, plus carry_mv of the same sign from magnitude 16 on.
# The expected codes and residuals below are worked by hand.
[dac]
positive_step_mv = 0.25
negative_step_mv = 0.27
carry_mv = 0.12  # a 0.37 mV step at the 15/16 carry

# PARTS
[[part]]
name = "positive"
offset_mv = 1.30
code = -5  # 1.30 - 5 * 0.27
residual_mv = -0.05

[[part]]
name = "negative"
offset_mv = -2.10
code = 8  # -2.10 + 8 * 0.25
residual_mv = -0.10

[[part]]
name = "centred"
offset_mv = 0.05
code = 0
residual_mv = 0.05

[[part]]
name = "carry_positive_side"
offset_mv = -3.95
code = 16  # -3.95 + 16 * 0.25 + 0.12, against -0.20 at 15
residual_mv = 0.17

[[part]]
name = "carry_negative_side"
offset_mv = 4.40
code = -16  # 4.40 - 16 * 0.27 - 0.12, against 0.35 at -15
residual_mv = -0.04

[[part]]
name = "beyond_range_negative"
offset_mv = -9.00
code = 31  # -9.00 + 31 * 0.25 + 0.12
residual_mv = -1.13
in_range = false

[[part]]
name = "beyond_range_positive"
offset_mv = 10.00
code = -31  # 10.00 - 31 * 0.27 - 0.12
residual_mv = 1.51
in_range = false

[[part]]
name = "noisy"
offset_mv = 1.95
code = -7  # 1.95 - 7 * 0.27, against 0.33 at -6 and -0.21 at -8
residual_mv = 0.06
noise_mv = 0.09  # rms for one reading
seed = 7
averaging = true
tolerance_mv = 0.09  # three standard errors of the averaged residual
