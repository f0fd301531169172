# A case list the logic bench must refuse: the second case has a kind that no runner serves.
[[case]]
name = "normal_calibration"
kind = "calibration"
channels = [{ name = "amber", offset_mv = 1.0 }]

[[case]]
name = "mystery"
kind = "eye_scan"
