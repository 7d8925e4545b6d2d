magic
tech ihp-sg13g2
timestamp 1798007796
<< checkpaint >>
rect -1000 -1000 3000 3000
<< hvptapdiff >>
rect 0 1985 2000 2000
rect 0 1955 15 1985
rect 1985 1955 2000 1985
rect 0 1940 2000 1955
rect 0 1925 60 1940
rect 0 150 15 1925
rect 45 150 60 1925
rect 1940 1925 2000 1940
rect 1940 75 1955 1925
rect 1985 75 2000 1925
rect 1940 60 2000 75
rect 300 45 2000 60
rect 1985 15 2000 45
rect 300 0 2000 15
<< hvptapdiffcont >>
rect 15 1955 1985 1985
rect 15 150 45 1925
rect 1955 75 1985 1925
rect 300 15 1985 45
<< end >>
