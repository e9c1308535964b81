# ============================================================================
# indigo_vane.toml  small configuration for the datasheet tests
# ============================================================================
include = "signoff/parts/limits.toml"

[[spec]]
name   = "stage_s21"
figure = "stability.amp_s21_db"
min    = 2
unit   = "dB"
about  = "Gain stage alone, lowest S21"
