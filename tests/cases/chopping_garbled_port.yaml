# State 3 names a port that does not exist
states:
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, +1], b: [input, +1], demodulator: -1}
  - {a: [output, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, +1], b: [input, +1], demodulator: -1}
