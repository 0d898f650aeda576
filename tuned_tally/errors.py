"""One error type for bad input: the CLI prints it as one line and exits 2."""


class TallyError(Exception):
    """A user-facing error; str() is a single line naming the file and field."""

    def __init__(self, source: str, field: str, message: str):
        self.source = source
        self.field = field
        super().__init__(f"{source}: {field}: {message}")
