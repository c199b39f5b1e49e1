# Port swapping alone, both input polarities fixed and equal
states:
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, +1], b: [input, +1], demodulator: -1}
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, +1], b: [input, +1], demodulator: -1}
