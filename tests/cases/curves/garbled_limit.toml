# ------------------------------------------------------------------------------
# garbled_limit.toml    Limits whose design target is text
# ------------------------------------------------------------------------------

include = "signoff/vartwa.limits.toml"

[[spec]]
name   = "s21_target"
figure = "sp.s21_min_db"
min    = "10.5"
unit   = "dB"
