* Ideal 2 kohm source
Vrest rest 0 dc 1.65
Rsource out rest 2k
