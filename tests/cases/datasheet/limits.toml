# limits of the datasheet test configuration
[[spec]]
name = "margin_mv"
about = "Read margin"
figure = "snm.rsnm_mv"
min = 50
unit = "mV"
samples = 40
statistic = "3sigma"

[[spec]]
name = "spread_mv"
about = "Spread"
figure = "snm.spread_mv"
max = 10
unit = "mV"
samples = 40
statistic = "3sigma"
