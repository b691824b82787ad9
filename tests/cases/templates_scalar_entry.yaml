devices:
  nmos_w500_l130: 500
