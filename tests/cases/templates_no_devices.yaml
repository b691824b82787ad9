nmos_w500_l130:
  kind: nmos
  w: 500
  l: 130
