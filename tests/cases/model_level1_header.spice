* Square-law device, so that gm = kp (w/l) (vgs - vto) (1 + lambda vds) is known in closed form
.model nlevel1 nmos level=1 vto=0.5 kp=100u lambda=0.02
