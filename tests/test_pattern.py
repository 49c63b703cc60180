from measure import pattern


def run_behavioural(operations, row_of=lambda word: word >> 1, data_of=lambda data: data):
    """Reads of a behavioural memory whose row decode and data path can be broken."""
    cells = {}
    reads = []
    for kind, address, data in operations:
        row, column = row_of(address), address & 1
        if kind == "write":
            cells[(row, column)] = data_of(data)
        elif kind == "read":
            reads.append((cells.get((row, column)), data))
    return reads


def mismatches(reads):
    return sum(1 for got, expected in reads if got != expected)


def test_checkerboard_alternates_between_physical_neighbours():
    image = pattern.cell_map({w: pattern.checkerboard(w) for w in range(pattern.WORDS)})
    for row in range(pattern.ROWS):
        for column in range(pattern.COLUMNS):
            if column + 1 < pattern.COLUMNS:
                assert image[row][column] != image[row][column + 1]
            if row + 1 < pattern.ROWS:
                assert image[row][column] != image[row + 1][column]


def test_word_address_checkerboard_would_not_alternate_by_row():
    # the plain word-address checkerboard stores the same data in every row
    image = pattern.cell_map({w: pattern.FULL if w & 1 else 0 for w in range(pattern.WORDS)})
    assert image[0] == image[1]


def test_every_bit_is_read_as_both_values():
    seen = set()
    for kind, address, data in pattern.macro_operations():
        if kind == "read":
            for bit in range(pattern.BITS):
                seen.add((pattern.cell_of(address, bit), (data >> bit) & 1))
    assert len(seen) == 2 * pattern.WORDS * pattern.BITS


def test_sequence_passes_on_a_good_memory():
    assert mismatches(run_behavioural(pattern.macro_operations())) == 0


def test_sequence_catches_a_swapped_predecode_input():
    # A[3] predecode fed from A[4]: words 8 to 15 land on the rows of 0 to 7, 16 to 23 on 24 to 31
    def aliased(word):
        a = [(word >> i) & 1 for i in range(5)]
        a[3] = a[4]
        return (a[4] << 3 | a[3] << 2 | a[2] << 1 | a[1])
    assert mismatches(run_behavioural(pattern.macro_operations(), row_of=aliased)) > 0


def test_sequence_catches_one_data_bit_driving_all_four():
    def shorted(data):
        return pattern.FULL if data & 1 else 0
    assert mismatches(run_behavioural(pattern.macro_operations(), data_of=shorted)) > 0


def test_sequence_catches_two_rows_written_together():
    # a write also lands on the row of equal parity two above
    def run(operations):
        cells, reads = {}, []
        for kind, address, data in operations:
            row, column = address >> 1, address & 1
            if kind == "write":
                cells[(row, column)] = data
                cells[((row + 2) % pattern.ROWS, column)] = data
            elif kind == "read":
                reads.append((cells.get((row, column)), data))
        return reads
    assert mismatches(run(pattern.macro_operations())) > 0


def test_samples_follow_the_last_read():
    cycles = pattern.timed([pattern.idle(), pattern.read(3, 5), pattern.write(4, 9), pattern.idle()])
    assert [data for _, data in pattern.expected_samples(cycles)] == [5, 5, 5]
    assert cycles[1].sample_ns == cycles[1].start_ns + pattern.PERIOD_NS - pattern.SAMPLE_LEAD_NS


def test_retention_parks_the_clock_after_the_first_read():
    cycles = pattern.retention_cycles()
    gap = cycles[2].start_ns - cycles[1].start_ns
    assert gap == pattern.PERIOD_NS + pattern.RETENTION_PARK_NS
    assert sum(1 for c in cycles if c.kind == "read") == pattern.WORDS + 1
