# supply.vdd low end just under 1.6 V

stage:
  cs: 0.5e-12
  cf: 0.5e-12
  cload: 1.0e-12
  fs: 25e6
  bits: 11

supply:
  vdd: [1.59, 1.98]

temperature: [-40, 125]
