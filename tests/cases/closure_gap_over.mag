magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797973613
<< checkpaint >>
rect -1999 -1999 6001 6001
<< hvptapdiff >>
rect 1 3971 4001 4001
rect 1 3911 31 3971
rect 3971 3911 4001 3971
rect 1 3881 4001 3911
rect 1 3851 121 3881
rect 1 151 31 3851
rect 91 151 121 3851
rect 1 121 121 151
rect 3881 3851 4001 3881
rect 3881 151 3911 3851
rect 3971 151 4001 3851
rect 3881 121 4001 151
rect 1 91 4001 121
rect 1 31 31 91
rect 791 31 3211 91
rect 3971 31 4001 91
rect 1 1 4001 31
<< hvptapdiffcont >>
rect 31 3911 3971 3971
rect 31 151 91 3851
rect 3911 151 3971 3851
rect 31 31 791 91
rect 3211 31 3971 91
<< end >>
