"""Count the items of a KLayout report database; print per-rule counts."""
import sys
import xml.etree.ElementTree as ET
from collections import Counter

root = ET.parse(sys.argv[1]).getroot()
items = root.find("items")
hits = Counter(i.findtext("category").strip("'") for i in (items if items is not None else []))
n = sum(hits.values())
print(f"KLAYOUT_DRC {n}" + "".join(f"\n  {r}: {c}" for r, c in sorted(hits.items())))
sys.exit(0 if n == 0 else 1)
