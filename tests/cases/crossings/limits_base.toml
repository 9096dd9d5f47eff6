kind = "models"

[[spec]]
name = "levels"
figure = "levels.inl_lsb"
max = 0.25

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
stretch = true
