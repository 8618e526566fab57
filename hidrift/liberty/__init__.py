from .compare import compare_trees
from .parser import LibertyError, parse_file, parse_text
from .tables import Table, interpolate
from .tree import Attribute, Comment, Define, Group
from .writer import write_file, write_text

__all__ = [
    "Attribute", "Comment", "Define", "Group", "LibertyError", "Table",
    "compare_trees", "interpolate", "parse_file", "parse_text", "write_file", "write_text",
]
