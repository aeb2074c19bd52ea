# temperature low end just under -55 C

stage:
  cs: 0.5e-12
  cf: 0.5e-12
  cload: 1.0e-12
  fs: 25e6
  bits: 11

supply:
  vdd: [1.62, 1.98]

temperature: [-56, 125]
