# Both transconductors on the feedback port in state 4
states:
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, +1], b: [input, +1], demodulator: -1}
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, +1], b: [feedback, +1], demodulator: -1}
