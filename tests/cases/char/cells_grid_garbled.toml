[grid]
slew = [0.05, 0.5, 2.0]
load = [0.002, 0.01, 0.05]

[cell.BUF_FAKE]
footprint = "fake_buf"

[cell.BUF_FAKE.pin.A]
direction = "input"
power = "VDD"

[cell.BUF_FAKE.pin.Y]
direction = "output"
power = "VDD"
function = "A"

[cell.INV_FAKE]
footprint = "fake_inv"

[cell.INV_FAKE.grid]
slew = [0.04, 0.4, 1.5]
load = [0.005, "0.1 pF", 0.6]

[cell.INV_FAKE.pin.A]
direction = "input"
power = "VDDQ"

[cell.INV_FAKE.pin.Y]
direction = "output"
power = "VDDQ"
function = "!A"
