# A deck that draws layers but states no rule
source($input)
m1 = polygons(68, 20)
m1.width(0.14, euclidian).output(
