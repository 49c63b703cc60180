from dataclasses import dataclass

WORDS = 32
BITS = 4
ROWS = 16
COLUMNS = 8
FULL = (1 << BITS) - 1

PERIOD_NS = 10.0
HIGH_NS = 5.0       # CLK high first, falling edge mid-cycle
SAMPLE_LEAD_NS = 0.1  # Q sampled this long before the next rising edge


def checkerboard(word):
    """Physical checkerboard: 1111 where (w>>1) + (w&1) is odd."""
    return FULL if ((word >> 1) + (word & 1)) % 2 else 0


def inverse(word):
    return checkerboard(word) ^ FULL


def cell_of(word, bit):
    """Row and column of one bit: A[4:1] picks the row, A[0] the column of the pair."""
    return word >> 1, 2 * bit + (word & 1)


def cell_map(contents):
    """Array image, rows of column values, from a word -> data mapping."""
    image = [[None] * COLUMNS for _ in range(ROWS)]
    for word in range(WORDS):
        for bit in range(BITS):
            row, column = cell_of(word, bit)
            image[row][column] = (contents[word] >> bit) & 1
    return image


@dataclass(frozen=True)
class Cycle:
    kind: str           # read, write or idle
    address: int = 0
    data: int = 0       # write data, or the data a read expects
    start_ns: float = 0.0  # rising edge that begins the cycle

    @property
    def fall_ns(self):
        return self.start_ns + HIGH_NS

    @property
    def end_ns(self):
        return self.start_ns + PERIOD_NS

    @property
    def sample_ns(self):
        return self.end_ns - SAMPLE_LEAD_NS


def read(address, data):
    return ("read", address, data)


def write(address, data):
    return ("write", address, data)


def idle(address=0, data=0):
    return ("idle", address, data)


def timed(operations, park=None):
    """Give each operation its rising edge; park = (index, ns) holds CLK low after that cycle."""
    cycles = []
    time_ns = 0.0
    for index, (kind, address, data) in enumerate(operations):
        cycles.append(Cycle(kind, address, data, time_ns))
        time_ns += PERIOD_NS
        if park is not None and index == park[0]:
            time_ns += park[1]
    return cycles


def macro_operations():
    """Checkerboard, interleaved inverse, unequal words and the hold cases."""
    operations = [idle()]

    for word in range(WORDS):
        operations.append(write(word, checkerboard(word)))

    # read each word, then overwrite it at once with its inverse, so an aliased row reads stale data
    for word in range(WORDS):
        operations.append(read(word, checkerboard(word)))
        operations.append(write(word, inverse(word)))

    # ascending reads also read both columns of every pair back to back
    for word in range(WORDS):
        operations.append(read(word, inverse(word)))

    # words with unequal bits catch a data bit that drives its neighbours
    unequal = {5: 0b0001, 10: 0b0010, 20: 0b0100, 31: 0b1000}
    for word, data in unequal.items():
        operations.append(write(word, data))

    # read 0, write 1 elsewhere, idle with CE low: Q must hold the 0 throughout
    operations.append(read(1, inverse(1)))
    operations.append(write(6, FULL))
    operations.append(idle(address=10, data=0b1101))

    for word, data in unequal.items():
        operations.append(read(word, data))
    operations.append(read(6, FULL))
    return operations


def macro_cycles():
    return timed(macro_operations())


RETENTION_PARK_NS = 20000.0


def retention_operations():
    """Array set to the checkerboard by .ic, one read, CLK parked low, then every word read."""
    operations = [idle(), read(0, checkerboard(0))]
    for word in range(WORDS):
        operations.append(read(word, checkerboard(word)))
    return operations


def retention_cycles():
    return timed(retention_operations(), park=(1, RETENTION_PARK_NS))


def power_operations():
    """Array set to the checkerboard by .ic; each measured cycle changes stored or output data.
    The deselected cycle follows a CE-low cycle, so it carries no restore of an access."""
    return [
        idle(),
        read(0, checkerboard(0)),       # Q to 0000
        read(1, checkerboard(1)),       # read 1
        read(0, checkerboard(0)),       # read 0
        write(3, FULL),                 # write 1 over 0000
        write(2, 0),                    # write 0 over 1111
        idle(),                         # restores the write's lines
        idle(),                         # deselected, clock running
    ]


POWER_MEASURED = {"read1": 2, "read0": 3, "write1": 4, "write0": 5, "deselected": 7}


def power_cycles():
    return timed(power_operations())


def expected_samples(cycles):
    """(sample time, expected Q) at the end of every cycle from the first read on."""
    samples = []
    last = None
    for cycle in cycles:
        if cycle.kind == "read":
            last = cycle.data
        if last is not None:
            samples.append((cycle.sample_ns, last))
    return samples


TRIM_CODES = 8
TRIM_READ_WORD = 31     # row 15 and column 7 hold the bitline and wordline ends farthest from the drivers


def trim_read_operations():
    """The far word and its pair neighbour written with the inverse of the checkerboard, which
    flips both, then read back to back at every code. The two hold inverse data, so Q changes
    on every read that is right."""
    far = TRIM_READ_WORD
    near = far ^ 1
    operations = [idle(), write(far, inverse(far)), write(near, inverse(near))]
    for _ in range(TRIM_CODES):
        operations += [read(far, inverse(far)), read(near, inverse(near))]
    # The first CE-low cycle restores the last read's lines, the second is the model's idle cycle.
    operations += [idle(), idle()]
    return operations


def trim_read_codes():
    """TRIM code of every trim_read cycle; each pair of reads steps the code, others hold it at 0."""
    codes = []
    reads = 0
    for kind, _, _ in trim_read_operations():
        if kind == "read":
            codes.append(reads // 2)
            reads += 1
        else:
            codes.append(0)
    return codes


def trim_read_cycles():
    return timed(trim_read_operations())
