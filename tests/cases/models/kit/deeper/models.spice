* models: includes a file one level up
.include ../sub/leaf.spice
.model nsim nmos level=1 vto=0.5
