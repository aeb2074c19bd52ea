# stage given as a number

stage: 3

supply:
  vdd: [1.62, 1.98]

temperature: [-40, 125]
