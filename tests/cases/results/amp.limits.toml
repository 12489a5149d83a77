# ------------------------------------------------------------------------------
# amp.limits.toml    Limits of the results-table test case
# ------------------------------------------------------------------------------

[[spec]]
name   = "s21"
figure = "sp.s21_min_db"
min    = 9
unit   = "dB"
about  = "S21, least from 1 to 20 GHz"

[[spec]]
name   = "model_s21"
figure = "model.s21_error_db"
max    = 1
unit   = "dB"
about  = "Largest S21 difference between the model and the transistors from 1 to 20 GHz"
