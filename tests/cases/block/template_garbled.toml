# a template whose second value line lost its equals sign
[cell]
height     = 4.07
site_width   0.48
