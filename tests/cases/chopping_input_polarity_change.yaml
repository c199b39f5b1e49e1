# Both polarities flip together in the middle of the cycle, while A takes the input
states:
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, +1], b: [input, +1], demodulator: -1}
  - {a: [input, -1], b: [feedback, -1], demodulator: -1}
  - {a: [feedback, -1], b: [input, -1], demodulator: +1}
