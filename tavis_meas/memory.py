from dataclasses import dataclass

WORDS = 16
BITS = 16
ROWS = 8
COLUMNS = 32
MASK = (1 << BITS) - 1
PORTS = ("a", "b")

COLUMN_MAP = "bit i of word w is stored in row w >> 1, column 2i + (w & 1)"


# COLUMN MAP

def row_of(word):
    return word >> 1


def column_of(word, bit):
    return 2 * bit + (word & 1)


def word_bit_of(row, column):
    return 2 * row + (column & 1), column >> 1


def cells(image):
    grid = [[0] * COLUMNS for _ in range(ROWS)]
    for word, value in enumerate(image):
        for bit in range(BITS):
            grid[row_of(word)][column_of(word, bit)] = (value >> bit) & 1
    return grid


def image_of(cell_value):
    image = []
    for word in range(WORDS):
        value = 0
        for bit in range(BITS):
            value |= (cell_value(row_of(word), column_of(word, bit)) & 1) << bit
        image.append(value)
    return image


def checkerboard(inverse=False):
    return image_of(lambda row, column: (row + column + int(inverse)) & 1)


# CYCLE OPERATIONS

@dataclass(frozen=True)
class Op:
    kind: str  # idle, stop (clock held low), read, write
    address: int = 0
    data: int = 0

    def __post_init__(self):
        if self.kind not in ("idle", "stop", "read", "write"):
            raise ValueError(f"unknown operation {self.kind}")
        if not 0 <= self.address < WORDS:
            raise ValueError(f"address {self.address} out of range")
        if not 0 <= self.data <= MASK:
            raise ValueError(f"data {self.data:#x} out of range")

    @property
    def enabled(self):
        return self.kind in ("read", "write")

    def __str__(self):
        if self.kind == "read":
            return f"read {self.address}"
        if self.kind == "write":
            return f"write {self.address} {self.data:#06x}"
        return self.kind

    @classmethod
    def parse(cls, text):
        fields = text.split()
        if not fields:
            raise ValueError("empty operation")
        if fields[0] == "read" and len(fields) == 2:
            return cls("read", int(fields[1], 0))
        if fields[0] == "write" and len(fields) == 3:
            return cls("write", int(fields[1], 0), int(fields[2], 0))
        if fields[0] in ("idle", "stop") and len(fields) == 1:
            return cls(fields[0])
        raise ValueError(f"bad operation '{text}'")


IDLE = Op("idle")
STOP = Op("stop")


def read(address):
    return Op("read", address)


def write(address, data):
    return Op("write", address, data)


# REFERENCE MODEL

class DualPortMemory:
    """Words and Q values are None where the macro's result is undefined."""

    def __init__(self, image):
        if len(image) != WORDS:
            raise ValueError(f"image needs {WORDS} words")
        self.words = [None if value is None else value & MASK for value in image]
        self.q = {port: None for port in PORTS}

    def reset(self):
        self.q = {port: 0 for port in PORTS}

    def cycle(self, ops):
        a, b = ops["a"], ops["b"]
        if a.kind == "write" and b.kind == "write" and a.address == b.address:
            raise ValueError(f"both ports write word {a.address} in one cycle")

        reads = {}
        for port, other in (("a", b), ("b", a)):
            op = ops[port]
            if op.kind != "read":
                continue
            if other.kind == "write" and other.address == op.address:
                reads[port] = None
            else:
                reads[port] = self.words[op.address]

        for port, other in (("a", b), ("b", a)):
            op = ops[port]
            if op.kind != "write":
                continue
            self.words[op.address] = op.data

        result = {}
        for port in PORTS:
            if port in reads:
                self.q[port] = reads[port]
                result[port] = (reads[port], "read")
            else:
                result[port] = (self.q[port], "hold")
        return result
