# A list of misses the logic bench must refuse: the reason is too short to say why.
[misses]
normal_calibration = "fails"
