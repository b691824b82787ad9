# a pin written as one box, not as a list of boxes
devices:
  nmos_w500_l130:
    kind: nmos
    w: 500
    l: 130
    ng: 1
    bbox: [[0, -180], [810, 680]]
    active: [[0, 0], [810, 500]]
    pins:
      S: [[[70, 0], [230, 500]]]
      D: [[580, 0], [740, 500]]
      G: [[[340, -180], [470, 680]]]
