# ============================================================================
# limits.toml  corners and rows of the datasheet tests
# ============================================================================
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 105
res     = "high"
cap     = "high"

[[spec]]
name   = "rms_phase_error"
figure = "states.rms_phase_err_deg"
max    = 5
unit   = "deg"
about  = "RMS phase error, 8 states"

[[spec]]
name    = "input_p1db"
figure  = "p1db.ip1db_dbm"
min     = -5
unit    = "dBm"
stretch = true
about   = "Stretch: input P1dB"

[[spec]]
name   = "model_agreement"
figure = "order.agree_deg"
max    = 1.5
unit   = "deg"
about  = "Cascade model against the transistors"
