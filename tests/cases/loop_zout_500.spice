* Ideal 500 ohm source
Vrest rest 0 dc 1.65
Rsource out rest 500
