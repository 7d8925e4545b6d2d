magic
tech ihp-sg13g2
timestamp 1797973613
<< checkpaint >>
rect -1000 5050 3000 6000
rect -1000 2950 3100 5050
rect -1000 -1000 3000 2950
<< hvptapdiff >>
rect 0 4985 2000 5000
rect 0 4955 15 4985
rect 1985 4955 2000 4985
rect 0 4940 2000 4955
rect 0 4925 60 4940
rect 0 3075 15 4925
rect 45 3075 60 4925
rect 1940 4925 2000 4940
rect 1940 4050 1955 4925
rect 1985 4050 2000 4925
rect 0 3060 60 3075
rect 1940 3075 1955 3950
rect 1985 3075 2000 3950
rect 1940 3060 2000 3075
rect 0 3045 2000 3060
rect 0 3015 15 3045
rect 1985 3015 2000 3045
rect 0 3000 2000 3015
rect 0 1985 2000 2000
rect 0 1955 15 1985
rect 1985 1955 2000 1985
rect 0 1940 2000 1955
rect 0 1925 60 1940
rect 0 75 15 1925
rect 45 75 60 1925
rect 0 60 60 75
rect 1940 1925 2000 1940
rect 1940 75 1955 1925
rect 1985 75 2000 1925
rect 1940 60 2000 75
rect 0 45 2000 60
rect 0 15 15 45
rect 1985 15 2000 45
rect 0 0 2000 15
<< hvptapdiffcont >>
rect 15 4955 1985 4985
rect 15 3075 45 4925
rect 1955 4050 1985 4925
rect 1955 3075 1985 3950
rect 15 3015 1985 3045
rect 15 1955 1985 1985
rect 15 75 45 1925
rect 1955 75 1985 1925
rect 15 15 1985 45
<< end >>
