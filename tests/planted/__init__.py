"""Deliberate test bugs: patches the tests apply to copies of built cells, never to the product."""
