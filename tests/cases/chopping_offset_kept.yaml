# Ports alternate but the polarity change leaves the demodulator at +1 for three states
states:
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, -1], b: [input, -1], demodulator: +1}
  - {a: [input, +1], b: [feedback, +1], demodulator: +1}
  - {a: [feedback, +1], b: [input, +1], demodulator: -1}
