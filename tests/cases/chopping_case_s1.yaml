# Sequence of case S1: only the transconductor on the feedback port reverses
states:
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, -1], b: [input, +1], demodulator: -1}
  - {a: [input, -1], b: [feedback, -1], demodulator: -1}
  - {a: [feedback, +1], b: [input, -1], demodulator: +1}
