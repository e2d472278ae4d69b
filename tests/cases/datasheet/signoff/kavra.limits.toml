kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {fclk = 10e6}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
params = {fclk = 10e6}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 105
params = {fclk = 10e6}

[[spec]]
name = "vout_avg"
figure = "regulate.vout_avg_v"
min = 2.88
max = 3.12
unit = "V"
about = "average output"

[[spec]]
name = "supply_current"
figure = "regulate.supply_ua"
max = 50
unit = "uA"
corners = ["tt"]
about = "supply current"

[[spec]]
name = "overstress_pair"
figure = "stress.pair_max_v"
max = 2.1
unit = "V"
corners = ["fast"]
at = {temp = [-40, 105]}
about = "terminal pair"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
unit = "failures"
corners = ["tt"]
about = "sequencer bench"

[[spec]]
name = "comparator_offset"
figure = "offset.offset_mv"
max = 5
unit = "mV"
samples = 50
statistic = "sigma"
corners = ["tt"]
about = "comparator offset"

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "hold slack"
