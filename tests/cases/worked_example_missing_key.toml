# Garbled worked example: a step has no bit.
# It is the merged-DAC case with that one change, and loading it must fail.

[example]
vin_p = "2.4"
vin_n = "1.6"
vtop = "2.5"
vbot = "1.5"
vcm = "2"
vcmin = "2"
decisions = 4
above = "0"
below = "1"
first_cycle_va = "up"

[[step]]
equation = 1
decides = 1
groups = [["4", "vcmin"]]
rearranged = "-4*dvp - 4*(vin_p - vcmin)"
dvp = "-(vin_p - vcmin)"
dvn = "-(vin_n - vcmin)"
dv = "-(vin_p - vin_n)"
terms = [["vin_p", "2.4"], ["vin_n", "1.6"]]
expression = "-(2.4 - 1.6)"
value = "-0.8"
bit = "1"

[[step]]
equation = 2
decides = 2
groups = [["2", "vtop"], ["1 + 1/2 + 1/4 + 1/4", "vcmin"]]
expanded = "2*vtop - 2*va - 2*vin_p + 2*vcm + 2*vcmin - 2*va - 2*vin_p + 2*vcm"
rearranged = "-4*dvp - 4*vin_p + 2*vcmin + 2*vtop"
dvp = "-vin_p + (1/2)*vtop + (1/2)*vcm"
dvn = "-vin_n + (1/2)*vbot + (1/2)*vcm"
dv = "-(vin_p - vin_n) + (1/2)*(vtop - vbot)"
terms = [["vin_p - vin_n", "0.8"], ["(1/2)*(vtop - vbot)", "0.5"]]
expression = "-0.8 + 0.5"
value = "-0.3"

[[step]]
equation = 3
decides = 3
groups = [["3", "vtop"], ["1", "vcmin"]]
rearranged = "-4*dvp - 4*vin_p + vcmin + 3*vtop"
dvp = "-vin_p + (3/4)*vtop + (1/4)*vcm"
dvn = "-vin_n + (3/4)*vbot + (1/4)*vcm"
dv = "-(vin_p - vin_n) + (3/4)*(vtop - vbot)"
terms = [["vin_p - vin_n", "0.8"], ["(3/4)*(vtop - vbot)", "0.75"]]
expression = "-0.8 + 0.75"
value = "-0.05"
bit = "1"

[[step]]
equation = 4
decides = 4
groups = [["7/2", "vtop"], ["1/2", "vcmin"]]
rearranged = "-4*dvp - 4*vin_p + (1/2)*vcmin + (7/2)*vtop"
dvp = "-vin_p + (7/8)*vtop + (1/8)*vcm"
dvn = "-vin_n + (7/8)*vbot + (1/8)*vcm"
dv = "-(vin_p - vin_n) + (7/8)*(vtop - vbot)"
terms = [["vin_p - vin_n", "0.8"], ["(7/8)*(vtop - vbot)", "0.875"]]
expression = "-0.8 + 0.875"
value = "0.075"
bit = "0"

[[step]]
equation = 5
decides = 4
assumes = { 3 = "0" }
groups = [["3", "vtop"], ["1/2", "vbot"], ["1/2", "vcmin"]]
rearranged = "-4*dvp - 4*vin_p + (1/2)*vcmin + 3*vtop + (1/2)*vbot"
dvp = "-vin_p + (3/4)*vtop + (1/8)*vbot + (1/8)*vcm"
dvn = "-vin_n + (3/4)*vbot + (1/8)*vtop + (1/8)*vcm"
dv = "-(vin_p - vin_n) + (5/8)*(vtop - vbot)"
terms = [["vin_p - vin_n", "0.8"], ["(5/8)*(vtop - vbot)", "0.625"]]
expression = "-0.8 + 0.625"
value = "-0.175"
bit = "1"
