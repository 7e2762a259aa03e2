"""Vectors of the write-and-read pattern"""

import pytest

from toksar import design, pattern

WORDS, BITS = 16, 4


@pytest.fixture(scope="module")
def cycles():
    return pattern.generate(WORDS, BITS)


def test_committed_vectors_are_the_generated_ones(cycles):
    tile = design.load()["tile"]
    print(f"comparing {pattern.VECTORS.name} with a fresh generation")
    fresh = pattern.text(pattern.generate(tile["words"], tile["bits"]), tile["name"], tile["words"], tile["bits"])
    assert pattern.VECTORS.read_text() == fresh, "the vector file is stale; run python -m toksar.pattern"
    assert pattern.load() == cycles


def test_pattern_length_is_about_twenty_cycles(cycles):
    print(f"{len(cycles)} cycles")
    assert 16 <= len(cycles) <= 22


def test_every_word_takes_both_values_through_both_write_ports(cycles):
    written = {}
    for cycle in cycles:
        for port, item in enumerate(cycle.writes):
            if item:
                written.setdefault(item[0], []).append((port, item[1]))
    assert sorted(written) == list(range(WORDS))
    for word, items in written.items():
        assert {port for port, _ in items} == {0, 1}
        assert {data for _, data in items} == {word, ~word & 0xF}


def test_each_write_port_writes_both_values_into_every_bit(cycles):
    for port in range(pattern.WRITE_PORTS):
        values = [cycle.writes[port][1] for cycle in cycles if cycle.writes[port]]
        for bit in range(BITS):
            assert {data >> bit & 1 for data in values} == {0, 1}, f"write port {port}, bit {bit}"


def test_every_value_of_every_word_is_read_back(cycles):
    read = set()
    memory = {}
    for cycle in cycles:
        for word in cycle.reads:
            if word is not None:
                read.add((word, memory[word]))
        for item in cycle.writes:
            if item:
                memory[item[0]] = item[1]
    assert read == {(word, data) for word in range(WORDS) for data in (word, ~word & 0xF)}


def test_ports_read_in_parallel_and_idle(cycles):
    busy = [sum(word is not None for word in cycle.reads) for cycle in cycles]
    print(f"reading ports in each cycle: {busy}")
    assert max(busy) == pattern.READ_PORTS
    for port in range(pattern.READ_PORTS):
        states = [cycle.reads[port] is not None for cycle in cycles]
        first = states.index(True)
        idle_after = [index for index in range(first + 1, len(cycles)) if not states[index]]
        assert idle_after, f"port {port} never idles after its first read"


def test_each_port_idles_while_each_other_reads_a_changed_value(cycles):
    # a sense enable that reaches the wrong port is seen only in such cycles
    pairs = set()
    for index in range(1, len(cycles)):
        cycle, before = cycles[index], cycles[index - 1]
        for idle in range(pattern.READ_PORTS):
            if cycle.reads[idle] is None:
                pairs |= {(idle, port) for port in range(pattern.READ_PORTS) if cycle.reads[port] is not None
                          and cycle.expected[port] != before.expected[port]}
    assert pairs == {(idle, port) for idle in range(4) for port in range(4) if idle != port}


def test_an_idle_port_holds_and_is_undefined_before_its_first_read(cycles):
    for port in range(pattern.READ_PORTS):
        held = None
        for cycle in cycles:
            if cycle.reads[port] is None:
                assert cycle.expected[port] == held
            held = cycle.expected[port]
    assert cycles[0].expected == (None,) * pattern.READ_PORTS


def test_no_cycle_reads_a_word_it_writes(cycles):
    for cycle in cycles:
        written = {item[0] for item in cycle.writes if item}
        assert not written & {word for word in cycle.reads if word is not None}


# Refused patterns

def test_a_read_of_a_word_being_written_is_refused():
    with pytest.raises(pattern.VectorError, match="while writing"):
        pattern.expect([((0, 1), None), ((0, 2), None)], [(None,) * 4, (0, None, None, None)], WORDS, BITS)


def test_two_writes_to_one_word_are_refused():
    with pytest.raises(pattern.VectorError, match="both write ports"):
        pattern.expect([((3, 1), (3, 2))], [(None,) * 4], WORDS, BITS)


def test_a_read_before_any_write_is_refused():
    with pytest.raises(pattern.VectorError, match="before it is written"):
        pattern.expect([(None, None)], [(5, None, None, None)], WORDS, BITS)


def test_a_word_just_outside_the_tile_is_refused():
    with pytest.raises(pattern.VectorError, match="outside"):
        pattern.expect([((16, 1), None)], [(None,) * 4], WORDS, BITS)
    with pytest.raises(pattern.VectorError, match="outside"):
        pattern.expect([((15, 16), None)], [(None,) * 4], WORDS, BITS)


# Garbled files

def lines():
    return pattern.VECTORS.read_text().splitlines()


def test_a_missing_vector_file_fails(tmp_path):
    with pytest.raises(pattern.VectorError, match="missing"):
        pattern.load(tmp_path / "pattern.vec")


def test_an_empty_vector_file_fails():
    with pytest.raises(pattern.VectorError, match="no cycle"):
        pattern.parse("# only a comment\n")


def test_a_wrong_expected_value_fails():
    text = lines()
    fields = text[-1].split()
    fields[-1] = format((int(fields[-1], 16) + 1) % 16, "x")
    text[-1] = " ".join(fields)
    with pytest.raises(pattern.VectorError, match="states DOUT"):
        pattern.parse("\n".join(text))


def test_a_short_line_fails():
    text = lines()
    text[-1] = text[-1].rsplit(" ", 1)[0]
    with pytest.raises(pattern.VectorError, match="fields"):
        pattern.parse("\n".join(text))


def test_a_skipped_cycle_fails():
    text = [line for line in lines() if not line.startswith("3 ")]
    with pytest.raises(pattern.VectorError, match="not 3"):
        pattern.parse("\n".join(text))


def test_a_garbled_write_fails():
    text = lines()
    index = next(number for number, line in enumerate(text) if line.startswith("2 "))
    text[index] = text[index].replace("=", ":", 1)
    with pytest.raises(pattern.VectorError, match="WORD=DATA"):
        pattern.parse("\n".join(text))


def test_a_garbled_word_fails():
    text = lines()
    index = next(number for number, line in enumerate(text) if line.startswith("5 "))
    fields = text[index].split()
    fields[3] = "seven"
    text[index] = " ".join(fields)
    with pytest.raises(pattern.VectorError, match="not a number"):
        pattern.parse("\n".join(text))
