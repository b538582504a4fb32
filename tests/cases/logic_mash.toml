[case]
about = "Divider words with manual codes and no spread, against sarild/mash.py."
kind = "mash"
plant = "tt"
ratio_int = 15
fractions = [0.96, 0.3333330154418945, 0.5]
cycles = 3000
