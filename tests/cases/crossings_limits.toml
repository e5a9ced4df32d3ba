kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "duty"
figure = "buffer.duty_error_pct"
max = 5
