# Input chopping with port swapping, as proposed for the input matrix
states:
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, -1], b: [input, +1], demodulator: -1}
  - {a: [input, -1], b: [feedback, -1], demodulator: -1}
  - {a: [feedback, +1], b: [input, -1], demodulator: +1}
