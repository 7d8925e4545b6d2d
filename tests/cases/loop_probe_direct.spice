* Two-pole loop, ant driven stiffly
Vprobe ant gate dc 0 ac 0
Iprobe 0 ant dc 0 ac 0
Gfirst 0 first gate 0 1m
Rfirst first 0 1meg
Cfirst first 0 1.591549e-12
Gsecond 0 second first 0 1m
Rsecond second 0 1k
Csecond second 0 1.591549e-12
Ereturn ant 0 second 0 -1
