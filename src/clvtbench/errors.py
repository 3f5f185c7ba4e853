"""The bench's own errors: each stops a command with one line, not a traceback."""


class BenchError(Exception):
    pass
