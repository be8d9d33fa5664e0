#!/usr/bin/env python3
"""Design alternatives of the conveyor"""

import argparse

import harness

from sizing import conveyor, corners

BASE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# each variant changes template fields, adds devices to a subcircuit or removes device lines
VARIANTS = {
    "sized": {},
    "no_bypass": {"remove": ["XBP", "XBN"]},
    "no_bridge": {"remove": ["XGG"]},
    "series_triode": {"remove": ["XCC"], "extra": ["conveyor_loop:XCC X CN cap_cmim w=11.35u l=11.35u",
                                                  "conveyor_loop:XKN CN VDD NA VSS sg13_hv_nmos w=1u l=0.45u ng=1"]},
    "cc_into_fold_too": {"fields": {"cc": "w=8.05u l=8.05u"},
                         "extra": ["conveyor_loop:XCP X FA cap_cmim w=8.05u l=8.05u"]},
    "cc_300": {"fields": {"cc": "w=14.09u l=14.09u"}},
    "cc_170": {"fields": {"cc": "w=10.6u l=10.6u"}},
    "degeneration_3k": {"fields": {"degeneration": "w=1u l=11.405u"}},
    "mirror_2u": {"fields": {"mirror": "w=20u l=2u ng=2"}},
    "mirror_1u": {"fields": {"mirror": "w=10u l=1u ng=1"}},
}


def text_for(fields, variant):
    spec = VARIANTS[variant]
    return harness.cell(dict(fields, **spec.get("fields", {})), spec.get("extra", ()), spec.get("remove", ()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", help="comma-separated names: " + ", ".join(VARIANTS))
    parser.add_argument("--corners", default=",".join(BASE_CORNERS))
    arguments = parser.parse_args()

    # size the conveyor as the package does
    print("variants: sizing from device data at every corner")
    target = 43.41
    sized = conveyor.build(target, corners.read())
    fields = conveyor.fields(sized)

    for variant in arguments.variants.split(","):
        print(f"variants: {variant}")
        text = text_for(fields, variant)
        harness.show(variant, harness.evaluate(text, arguments.corners.split(","), f"variant-{variant}"))


if __name__ == "__main__":
    main()
