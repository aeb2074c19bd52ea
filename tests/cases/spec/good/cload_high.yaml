# stage.cload at 10 pF

stage:
  cs: 0.5e-12
  cf: 0.5e-12
  cload: 10e-12
  fs: 25e6
  bits: 11

supply:
  vdd: [1.62, 1.98]

temperature: [-40, 125]
