# ------------------------------------------------------------------------------
# amp.toml    Configuration of the results-table test case
# ------------------------------------------------------------------------------

include = "amp.limits.toml"

[[spec]]
name   = "dac_span_low"
figure = "dac.dac_span_low"
max    = 0.7
about  = "Replica current at code 0 over code 7, at a fixed IREF"
