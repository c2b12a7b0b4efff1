# A budget file cut off mid-table
[comparison]
alpha = 25
m = 5
N = 25

[[source]]
name = "line"
ps = 1.5
count = 
