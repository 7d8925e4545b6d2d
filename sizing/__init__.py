# Sizing study of the antenna preamplifier
