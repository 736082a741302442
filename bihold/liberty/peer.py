from __future__ import annotations

import argparse
import gc
import statistics
import sys
import time
from pathlib import Path

from .reader import read
from .writer import dumps


def _peer():
    try:
        from liberty.parser import parse_liberty
    except ImportError as error:
        raise RuntimeError("liberty-parser is not installed (pip install liberty-parser)") from error
    return parse_liberty


def _ours(path: Path) -> tuple[float, float]:
    start = time.perf_counter()
    library = read(path)
    middle = time.perf_counter()
    dumps(library)
    return middle - start, time.perf_counter() - middle


def _theirs(path: Path) -> tuple[float, float]:
    parse_liberty = _peer()
    start = time.perf_counter()
    with open(path, encoding="utf-8") as f:
        library = parse_liberty(f.read())
    middle = time.perf_counter()
    str(library)
    return middle - start, time.perf_counter() - middle


def benchmark(path: Path, repeats: int = 3) -> dict:
    """Both readers on the same file in one process, alternating, ``repeats``
    times each; the median of each time is kept."""
    if repeats < 1:
        raise ValueError("repeats must be at least 1")
    ours, theirs = [], []
    for _ in range(repeats):
        for runner, times in ((_ours, ours), (_theirs, theirs)):
            gc.collect()
            times.append(runner(path))
    result = {"file": path.name, "repeats": repeats}
    for name, times in (("ours", ours), ("peer", theirs)):
        result[f"{name}_parse"] = statistics.median(t[0] for t in times)
        result[f"{name}_write"] = statistics.median(t[1] for t in times)
    result["parse_ratio"] = result["peer_parse"] / result["ours_parse"]
    result["write_ratio"] = result["peer_write"] / result["ours_write"]
    return result


def peer_write(source: Path, out: Path) -> Path:
    """liberty-parser's own round trip: its parse, then its str(), written."""
    parse_liberty = _peer()
    with open(source, encoding="utf-8") as f:
        out.write_text(str(parse_liberty(f.read())))
    return out


def roundtrip(source: Path, work: Path) -> dict:
    """liberty-parser's round trip of ``source`` read by OpenSTA, and our
    semantic diff of what it wrote against the file."""
    from .diff import diff
    from .roundtrip import sta_read

    work.mkdir(parents=True, exist_ok=True)
    written = peer_write(source, work / f"peer.{source.name}")
    result = {"file": source.name, "sta": sta_read(written, work / f"peer.{source.stem}.sta.log")}
    try:
        differences = diff(read(source), read(written))
        result["differences"] = len(differences)
        result["shown"] = [str(d) for d in differences[:3]]
        result["error"] = None
    except Exception as error:  # the peer's file may not read back; that is its result
        result["differences"] = None
        result["shown"] = []
        result["error"] = f"{type(error).__name__}: {error}"
    return result


def section(result: dict, peer_roundtrip: dict | None = None, ours: dict | None = None) -> str:
    text = benchmark_section(result)
    if peer_roundtrip is not None:
        text += "\n" + roundtrip_section(peer_roundtrip, ours)
    return text


def benchmark_section(result: dict) -> str:
    lines = [
        "## Peer reader",
        "",
        f"liberty-parser and our reader read and wrote {result['file']} in the same process, alternating, "
        f"{result['repeats']} times each; the medians are given. Our parse includes the strict check of every "
        "index and values string.",
        "",
        "| Reader | Parse (s) | Write (s) |",
        "|---|---|---|",
        f"| bihold.liberty | {result['ours_parse']:.2f} | {result['ours_write']:.2f} |",
        f"| liberty-parser | {result['peer_parse']:.2f} | {result['peer_write']:.2f} |",
        "",
        f"Parse speed ratio (liberty-parser time over ours): {result['parse_ratio']:.2f}. "
        f"Write: {result['write_ratio']:.2f}.",
        "",
    ]
    return "\n".join(lines)


def roundtrip_section(peer_roundtrip: dict, ours: dict | None) -> str:
    lines = [
        f"liberty-parser's own round trip of {peer_roundtrip['file']} (its parse, then its text), read by OpenSTA "
        "and compared with the file by our semantic diff, beside ours:",
        "",
        "| Writer | OpenSTA warnings | OpenSTA errors | Cells counted | Diff against the file |",
        "|---|---|---|---|---|",
    ]
    rows = [("liberty-parser", peer_roundtrip["sta"], peer_roundtrip["differences"], peer_roundtrip["error"])]
    if ours is None:
        rows.append(("bihold.liberty", None, None, "not run"))
    else:
        rows.append(("bihold.liberty", ours["sta"], ours["differences"], ours["error"]))
    for name, sta, differences, error in rows:
        if sta is None:
            lines.append(f"| {name} | - | - | - | {error or 'not run'} |")
            continue
        shown = error or ("empty" if differences == 0 else f"{differences} differences")
        lines.append(f"| {name} | {len(sta['warnings'])} | {len(sta['errors'])} | {sta['cells']} | {shown} |")
    lines.append("")
    for line in peer_roundtrip["sta"]["warnings"][:5]:
        lines.append(f"- OpenSTA on liberty-parser's file: `{line}`")
    for line in peer_roundtrip["shown"]:
        lines.append(f"- diff: `{line}`")
    lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bihold.liberty.peer")
    parser.add_argument("file")
    parser.add_argument("--repeats", type=int, default=3)
    args = parser.parse_args(argv)
    result = benchmark(Path(args.file), repeats=args.repeats)
    print(f"file {result['file']}, {result['repeats']} repeats, medians")
    print(f"parse: ours {result['ours_parse']:.2f} s, liberty-parser {result['peer_parse']:.2f} s, "
          f"ratio {result['parse_ratio']:.2f}")
    print(f"write: ours {result['ours_write']:.2f} s, liberty-parser {result['peer_write']:.2f} s, "
          f"ratio {result['write_ratio']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
