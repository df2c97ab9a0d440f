#!/usr/bin/env python3
import sys
from pathlib import Path

deck = Path(sys.argv[-1])
if "$" in deck.read_text():
    sys.exit(f"replay: {deck.name} still holds a template field")
log = Path(__file__).parent / "replay" / f"{deck.stem}.log"
if not log.is_file():
    sys.exit(f"replay: nothing recorded for {deck.name}")
sys.stdout.write(log.read_text())
