import pytest

from pegarx import datasheet

SHEET = f"""# Sheet

{datasheet.IF_BEGIN}
{datasheet.table(datasheet.IF_HEADER, [])}
{datasheet.IF_END}
"""


def if_run(folder, corner, lines):
    where = folder / "spec" / "if_response" / corner
    where.mkdir(parents=True)
    (where / "command.log").write_text("if_response: corner, running\n" + "\n".join(lines) + "\n")


FIGURES = ["trim_code = 6", "gain_if_0p5ghz_db = 15.9", "gain_if_1ghz_db = 15.2", "gain_if_1p5ghz_db = 14.1",
           "if_fall_1p5ghz_db = 1.8"]


def test_if_rows_in_corner_order(tmp_path):
    print("fast_cold written first, tt second: tt is listed first")
    if_run(tmp_path, "tt", FIGURES)
    if_run(tmp_path, "fast_cold", [line.replace("15.9", "14.4") for line in FIGURES])
    text = datasheet.write_if(SHEET, datasheet.if_row(str(tmp_path), "fast_cold", "run A"))
    text = datasheet.write_if(text, datasheet.if_row(str(tmp_path), "tt", "run B"))
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| fast_cold")]
    assert rows == ["| tt | 6 | 15.90 | 15.20 | 14.10 | 1.80 | run B |",
                    "| fast_cold | 6 | 14.40 | 15.20 | 14.10 | 1.80 | run A |"]


def test_a_corner_written_again_replaces_its_row(tmp_path):
    if_run(tmp_path, "tt", FIGURES)
    text = datasheet.write_if(SHEET, datasheet.if_row(str(tmp_path), "tt", "run A"))
    text = datasheet.write_if(text, datasheet.if_row(str(tmp_path), "tt", "run B"))
    assert text.count("| tt |") == 1 and "run B" in text


def test_missing_or_repeated_figure_fails(tmp_path):
    print("a log without the 1.5 GHz gain, and one that prints a figure twice")
    if_run(tmp_path, "tt", FIGURES[:3])
    with pytest.raises(datasheet.ReportError):
        datasheet.if_row(str(tmp_path), "tt", "run A")
    if_run(tmp_path, "slow_hot", FIGURES + FIGURES[1:2])
    with pytest.raises(datasheet.ReportError):
        datasheet.if_row(str(tmp_path), "slow_hot", "run A")
    with pytest.raises(datasheet.ReportError):
        datasheet.if_row(str(tmp_path), "fast_cold", "run A")


def test_sheet_without_its_table_fails(tmp_path):
    if_run(tmp_path, "tt", FIGURES)
    with pytest.raises(datasheet.ReportError):
        datasheet.write_if("# Sheet\n", datasheet.if_row(str(tmp_path), "tt", "run A"))
