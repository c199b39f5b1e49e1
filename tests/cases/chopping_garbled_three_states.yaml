# Only three states in the cycle
states:
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, +1], b: [input, +1], demodulator: -1}
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
