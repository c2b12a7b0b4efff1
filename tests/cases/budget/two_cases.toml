# Two sources of unequal size, one of them common to its stages
[comparison]
alpha = 25
m = 5
N = 25

[[source]]
name = "stages"
ps = 1.0
count = 9

[[source]]
name = "bias"
ps = 0.5
count = 8
common = true
