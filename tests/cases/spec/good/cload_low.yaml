# stage.cload at 10 fF

stage:
  cs: 0.5e-12
  cf: 0.5e-12
  cload: 10e-15
  fs: 25e6
  bits: 11

supply:
  vdd: [1.62, 1.98]

temperature: [-40, 125]
