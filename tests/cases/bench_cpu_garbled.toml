include = "x"
[[bench]
name = 
