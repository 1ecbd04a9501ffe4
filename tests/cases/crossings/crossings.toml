# Two crossings and three rows, for the tests of crossings/table.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.32
temp = 0
res = "bcs"
cap = "bcs"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.08
temp = 105

[[spec]]
name = "reads"
figure = "bench.errors"
max = 0
unit = "reads"

[[spec]]
name = "margin"
figure = "bench.margin_mv"
min = 60
corners = ["hot"]
reason = "held at 1.08 V only"
unit = "mV"

[[spec]]
name = "history"
figure = "other.history_mv"
max = 1
unit = "mV"
