import os
import subprocess
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cpu_by_bench  # noqa: E402

STAT = "{pid} (ngspice) R {ppid} 1 1 0 -1 4194304 100 0 0 0 {utime} {stime} 0 0 20 0 1 0 {start} 1 1"


# labels

def test_label_bench_from_command():
    assert cpu_by_bench.label("ngspice -b /w/build/signoff/vga/spec/judge/tt/judge_run.sp", "/w") == "judge"


def test_label_bench_from_folder():
    assert cpu_by_bench.label("ngspice -b law.sp", "/w/build/signoff/vga/spec/law/ss_cold_sample_2") == "law"


def test_label_fault_copy_before_bench():
    command = "ngspice -b /var/tmp/signoff-ab12/main/build/signoff/vga/spec/whole/tt/whole.sp"
    assert cpu_by_bench.label(command, "/var/tmp/signoff-ab12/main") == "planted faults"


def test_label_fault_rerun_before_bench():
    folder = "/w/build/signoff/vga/faults/c1_load_slip/run/spec/law/ss_hot"
    assert cpu_by_bench.label("ngspice -b run.sp", folder) == "planted faults"
    command = "ngspice -b /w/build/signoff/vga/faults/threshold_pairs_swapped/run/spec/whole/tt/whole.sp"
    assert cpu_by_bench.label(command, "/w") == "planted faults"
    # the bench's own run beside it keeps its name
    assert cpu_by_bench.label("ngspice -b run.sp", "/w/build/signoff/vga/spec/law/ss_hot") == "law"


def test_label_flow_and_layout_tools():
    assert cpu_by_bench.label("/usr/bin/openroad -exit x.tcl", "/w/build/flow") == "flow"
    assert cpu_by_bench.label("magic -dnull -noconsole", "/w/build/extracted") == "layout, DRC, LVS and extraction"
    assert cpu_by_bench.label("bash .ci/run", "/w") == "other"


# /proc parsing

def test_parse_stat_known_answer():
    ppid, start, ticks = cpu_by_bench.parse_stat(STAT.format(pid=7, ppid=3, utime=250, stime=50, start=999))
    assert (ppid, start, ticks) == (3, 999, 300)


def test_parse_stat_command_with_spaces_and_parenthesis():
    text = "7 (a) b) R 3 1 1 0 -1 4194304 100 0 0 0 10 20 0 0 20 0 1 0 55 1 1"
    assert cpu_by_bench.parse_stat(text) == (3, 55, 30)


@pytest.mark.parametrize("text", ["", "7 (ngspice R 3", "7 (ngspice) R 3 1 1", "7 (x) R three 1 1 0 -1 4 1 0 0 0 1 2 0 0 2 0 1 0 5 1 1"])
def test_parse_stat_garbled_fails(text):
    with pytest.raises(cpu_by_bench.CpuError):
        cpu_by_bench.parse_stat(text)


def test_descendants_follow_the_chain_in_any_order():
    parents = {10: 1, 11: 10, 12: 11, 20: 1, 13: 12}
    assert cpu_by_bench.descendants(parents, 10) == {11, 12, 13}
    assert cpu_by_bench.descendants(dict(reversed(list(parents.items()))), 10) == {11, 12, 13}


# files and the table

def write(tmp_path, lines):
    path = tmp_path / "cpu.tsv"
    path.write_text("".join(line + "\n" for line in lines))
    return str(path)


def test_read_adds_processes_of_one_bench(tmp_path):
    path = write(tmp_path, ["judge\t5\t100\t60.0", "law\t6\t101\t30.0", "judge\t7\t102\t120.0"])
    assert cpu_by_bench.read(path) == {"judge": 180.0, "law": 30.0}


@pytest.mark.parametrize("line", ["judge\t5\t100", "judge\t5\t100\tlots", "judge\tfive\t100\t1.0", "judge\t5\t100\t-1"])
def test_read_garbled_line_fails(tmp_path, line):
    with pytest.raises(cpu_by_bench.CpuError):
        cpu_by_bench.read(write(tmp_path, ["law\t6\t101\t30.0", line]))


def test_read_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(OSError):
        cpu_by_bench.read(str(tmp_path / "none.tsv"))
    with pytest.raises(cpu_by_bench.CpuError):
        cpu_by_bench.read(write(tmp_path, []))


def test_table_largest_first_in_either_order_with_the_rest():
    for totals in ({"law": 60.0, "judge": 600.0}, {"judge": 600.0, "law": 60.0}):
        rows = cpu_by_bench.table(totals, 12.0)
        assert rows[0] == ("judge", 10.0)
        assert rows[1] == ("law", 1.0)
        assert rows[2][1] == pytest.approx(1.0)


def test_table_over_the_total_fails():
    with pytest.raises(cpu_by_bench.CpuError):
        cpu_by_bench.table({"judge": 1200.0}, 10.0)
    with pytest.raises(cpu_by_bench.CpuError):
        cpu_by_bench.table({"judge": 60.0}, 0.0)


def test_watch_sees_a_busy_child(tmp_path):
    """A child that spins for about 1.5 s of CPU is found below the watcher's parent, with that time."""
    path = tmp_path / "cpu.tsv"
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "cpu_by_bench.py")
    watcher = subprocess.Popen([sys.executable, script, "watch", str(os.getpid()), str(path)])
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 1.5\n"
                             "while time.process_time() < end: pass\ntime.sleep(2.5)"],
                            cwd=str(tmp_path))
    busy.wait()
    watcher.terminate()
    watcher.wait()
    totals = cpu_by_bench.read(str(path))
    assert 1.2 < totals["other"] < 4.0
