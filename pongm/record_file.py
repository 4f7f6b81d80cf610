import json


def read(path, kit, format_number, error, remedy):
    """The JSON object of one kit's committed record, refused when missing, garbled, of another format or of another kit."""
    if not path.is_file():
        raise error(f"{path} is missing; {remedy}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path} is not valid JSON (truncated or garbled): {problem}") from None
    if not isinstance(record, dict):
        raise error(f"{path} does not hold a JSON object")
    if record.get("format") != format_number or isinstance(record.get("format"), bool):
        raise error(f"{path} has format {record.get('format')!r}, expected {format_number}; {remedy}")
    if record.get("kit") != kit:
        raise error(f"{path} is for kit {record.get('kit')!r}, not {kit}")
    return record
