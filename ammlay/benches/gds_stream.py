# GDS stream reader

import collections
import struct

HEADER = 0x00
ENDLIB = 0x04
BGNSTR = 0x05
STRNAME = 0x06
ENDSTR = 0x07
BOUNDARY = 0x08
PATH = 0x09
SREF = 0x0A
AREF = 0x0B
TEXT = 0x0C
LAYER = 0x0D
DATATYPE = 0x0E
ENDEL = 0x11
SNAME = 0x12
COLROW = 0x13
NODE = 0x15
TEXTTYPE = 0x16
BOX = 0x2D
BOXTYPE = 0x2E

SHAPES = {BOUNDARY, PATH, BOX}
ELEMENTS = SHAPES | {SREF, AREF, TEXT, NODE}
TYPES = {DATATYPE, TEXTTYPE, BOXTYPE}


class GdsError(Exception):
    pass


class Structure:
    def __init__(self, name):
        self.name = name
        self.references = collections.Counter()
        self.shapes = collections.Counter()


def text(data, start, end):
    return data[start:end].rstrip(b"\0").decode("ascii", errors="replace")


def parse(data):
    if len(data) < 4 or data[2] != HEADER:
        raise GdsError("does not begin with a HEADER record")

    structures = {}
    structure = None
    element = None
    offset = 0
    while True:
        # read one record head
        if offset + 4 > len(data):
            raise GdsError(f"ends at byte {len(data)} before its ENDLIB record")
        length, kind = struct.unpack_from(">HB", data, offset)
        if length < 4 or length % 2 or offset + length > len(data):
            raise GdsError(f"record at byte {offset} has a bad length {length}")
        body = offset + 4
        offset += length

        # open and close structures
        if kind == ENDLIB:
            if structure is not None:
                raise GdsError(f"ENDLIB inside structure {structure.name}")
            if any(data[offset:]):
                raise GdsError(f"holds data after ENDLIB at byte {offset}")
            return structures
        if kind == BGNSTR:
            if structure is not None:
                raise GdsError(f"BGNSTR inside structure {structure.name}")
            structure = Structure(None)
        elif kind == STRNAME:
            if structure is None or structure.name is not None:
                raise GdsError(f"STRNAME at byte {body - 4} is outside a BGNSTR")
            structure.name = text(data, body, offset)
            if structure.name in structures:
                raise GdsError(f"structure {structure.name} is defined twice")
            structures[structure.name] = structure
        elif kind == ENDSTR:
            if structure is None or element is not None:
                raise GdsError(f"ENDSTR at byte {body - 4} closes no structure")
            structure = None

        # gather one element
        elif kind in ELEMENTS:
            if structure is None or structure.name is None or element is not None:
                raise GdsError(f"element at byte {body - 4} is outside a structure")
            element = {"kind": kind, "layer": None, "type": 0, "name": None, "count": None if kind == AREF else 1}
        elif element is not None and kind == LAYER:
            element["layer"] = struct.unpack_from(">h", data, body)[0]
        elif element is not None and kind in TYPES:
            element["type"] = struct.unpack_from(">h", data, body)[0]
        elif element is not None and kind == SNAME:
            element["name"] = text(data, body, offset)
        elif element is not None and kind == COLROW:
            columns, rows = struct.unpack_from(">hh", data, body)
            element["count"] = columns * rows
        elif kind == ENDEL:
            if element is None:
                raise GdsError(f"ENDEL at byte {body - 4} closes no element")
            record(structure, element)
            element = None


def record(structure, element):
    kind = element["kind"]
    if kind in SHAPES:
        if element["layer"] is None:
            raise GdsError(f"a shape in {structure.name} has no layer")
        structure.shapes[(element["layer"], element["type"])] += 1
    elif kind in (SREF, AREF):
        if not element["name"]:
            raise GdsError(f"a reference in {structure.name} names no structure")
        if element["count"] is None:
            raise GdsError(f"an array in {structure.name} has no COLROW record")
        if element["count"] < 1:
            raise GdsError(f"an array in {structure.name} has {element['count']} places")
        structure.references[element["name"]] += element["count"]


def read(path):
    with open(path, "rb") as stream:
        data = stream.read()
    return parse(data)
