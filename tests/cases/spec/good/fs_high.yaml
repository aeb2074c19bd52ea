# stage.fs at 500 MHz

stage:
  cs: 0.5e-12
  cf: 0.5e-12
  cload: 1.0e-12
  fs: 500e6
  bits: 11

supply:
  vdd: [1.62, 1.98]

temperature: [-40, 125]
