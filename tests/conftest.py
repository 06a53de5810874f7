"""Test setup"""
import sys
from pathlib import Path

# Import elkloop from the work tree wherever pytest is started
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
