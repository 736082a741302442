# Made-up coefficients for the tests: round numbers, so each figure can be worked by hand.
variant = "test"
training = []

[wiring]
terms = ["constant", "gates", "diffusions", "port", "stages"]
coefficients_ff = [0.1, 0.2, 0.05, 0.3, 0.4]

[geometry.n.supply]
length = 0.2
perimeter_per_width = 1.5
perimeter = 0.25

[geometry.n.series]
length = 0.15
perimeter_per_width = 1.0
perimeter = 0.4

[geometry.n.contacted_1]
length = 0.26
perimeter_per_width = 2.0
perimeter = 0.52

[geometry.n.contacted_2]
length = 0.14
perimeter_per_width = 1.1
perimeter = 0.3

[geometry.n.contacted_many]
length = 0.18
perimeter_per_width = 1.2
perimeter = 0.45

[geometry.p.supply]
length = 0.21
perimeter_per_width = 1.2
perimeter = 0.5

[geometry.p.series]
length = 0.16
perimeter_per_width = 1.0
perimeter = 0.36

[geometry.p.contacted_1]
length = 0.26
perimeter_per_width = 2.05
perimeter = 0.49

[geometry.p.contacted_2]
length = 0.16
perimeter_per_width = 1.0
perimeter = 0.4

[geometry.p.contacted_many]
length = 0.17
perimeter_per_width = 1.0
perimeter = 0.6
